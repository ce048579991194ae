# Quiescent current from a transient

## Failure

The quiescent bench read the stage 3 idle current over the last 100 ns of a 200 ns transient that started from an operating point. On Magic's netlist of the core each run took 18 s, 100 runs a sign-off, and the figure rested on the operating point landing in the right state, which ngspice does not promise: a failed operating point silently becomes a transient one. The first transient from 0 V, read at 5 us, gave 1.664 mA at tt where the operating point gave 1.697 mA, 1.9 % low.

## Cause

The core is on within 3 us of the supply ramp (the turn-on row's worst is 2.75 us at ss_cold over 20 samples), but the output common mode follows vcm, whose 5 pF filter at 100 kHz has a time constant of 1.6 us. The idle current moves with the output common mode, which was still 27 mV low at 5 us.

## Fix

The bench ramps the supply from 0 V in 100 ns with uic, runs 10 us and averages the current at the vsop and vson returns from 9.5 to 10 us. It reads about 0.1 % below the operating point, on the side of the 1.2 mA floor, and costs about 2 s a run on the merged netlist.

Merged netlist of the extracted core, with the old deck run from a scratch configuration. The nominal figures come from `signoff sim signoff/tisal.toml quiescent --corner CORNER --samples 0` at commit dd2410a, the worst of 20 samples with the new deck from `signoff run signoff/tisal.toml --only spec,faults` at commit 65c305a, and with the old deck from `signoff sim` at the same commit:

| Corner | Devices | Operating point and 200 ns | 10 us from 0 V |
|---|---|---|---|
| tt | nominal | 1.697 mA | 1.695 mA |
| ss_cold | nominal | 1.647 mA | 1.645 mA |
| tt | worst of 20 | 1.4995 mA (sample 17) | 1.4977 mA (sample 17) |
| ss_cold | worst of 20 | 1.4218 mA (sample 7) | 1.4198 mA (sample 7) |

The sign-off run at 0abcd97 gave 1.524 mA at tt over 20 samples on Magic's netlist. The merged netlist draws the length and width errors once a transistor rather than once a finger, and its instances draw other random numbers, so its samples differ (doc/merged_netlist.md). Over the five corners the iq3 row is met, the least being 1.261 mA at ss_hot sample 7.
