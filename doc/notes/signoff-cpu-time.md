# CPU time of the sign-off

## Failure

Two clean-clone runs of `.ci/run` took 185 and 244 CPU minutes (28 and 38 minutes on 8 cores), far beyond what the configuration's rows should cost. The im3 transients, the 105 runs of loop_dm, the 100 runs each of quiescent and psrr, and the stage 3 replica fault, which reran the five im3 transients, took most of it.

## Cause

Every bench simulated Magic's netlist of the core, with one MOS device a finger (1,115 instances against 56 transistors in the schematic). Each simulation ran 6 to 20 times longer than on a netlist with one instance a transistor (doc/merged_netlist.md: im3 125 s against 15 s at tt, noise 40 s against 3 s). The quiescent bench ran 200 ns after an operating point, 18 s a run on Magic's netlist. A planted fault reruns the row that it names at every corner of that row, with the row's samples, so a fault on im3 cost five transients of two minutes each, and one on iq3 would cost 100 runs.

## Fix

- Every bench of signoff/tisal.toml simulates the merged netlist (layout/merge.py), one instance a schematic transistor, with Magic's wiring, which gives Magic's figures.
- The quiescent bench is a transient of 10 us from 0 V, about 2 s a run (the note Quiescent current from a transient).
- stage3_replica_mirror_half sits on zin, which it fails at four corners: five AC runs of about 2 s. It fails im3 and iq3 too, which cost 2.7 and about 8 CPU minutes on the patched copy. stage1_rc_short stays on pm_dm.

`signoff run signoff/tisal.toml --only spec,faults -j 2` at commit 65c305a met every row and caught the three faults of that configuration in 22.95 CPU minutes, 18.67 of them for the rows and 4.28 for the faults, the model bench's rerun of the model fault being the largest at 2.88 (doc/cpu_time.md, `make cpu-record RUN_COMMIT=65c305a`). The im3 runs (4.99), the 105 runs of loop_dm (3.77) and the 100 runs of quiescent (3.50) now lead.

A clean-clone run of `.ci/run` at commit a7beaa1, with the core redrawn and both configurations ending SIGNOFF PASS, took 27.6 CPU minutes of user and system time and 321 s on 8 cores, the sizing, tests and layout builds included (doc/cpu_time.md).
