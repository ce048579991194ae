Design review
=============

The plan was read against the specification and the locked limits by reviewers who had no part in it, working concrete cases by hand. Rows R1 to R7 come from that first review and were fixed in the plan before any circuit was drawn. Rows C1 to C3 come from a second reading of the plan. Each row names the run that covers it. A run marked as not built yet has its item in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt with two 0.3 mA tones, the OTA gain of 20 and 12.6 at the tones leaves the virtual ground near 20 Ohm, so 0.28 mA of each tone flows through Rf and Cf. Each output swings 0.19 V peak and stage 3 delivers 0.6 mA peak, 4 to 7 dB more distortion than first estimated.
     - serious
     - IM3 budget restated with the full tone current, through the stage 3 IM3 ratio and 30 dB of loop gain at 5 MHz.
     - im3 row at five corners. The im3 bench prints out_swing_mv and stage3_peak_ma.
   * - R2
     - At ss_cold a constant-gm current falls by about a third, so a class AB quiescent current of 1.0 mA a side drops to 0.6 to 0.7 mA against a 0.55 mA peak.
     - serious
     - Stage 3 quiescent current of at least 1.2 mA a side at every corner, twice the peak. The stage 3 replica takes its current from a VGS over R reference in the bias block, which does not fall at cold.
     - The tran bench prints iq3_ma at every corner. The quiescent bench holds it at every corner and mismatch sample.
   * - R3
     - At ss_cold vcm is 0.33 V, and a 0.19 V trough leaves the stage 3 NMOS about 0.15 V of drain-source voltage at its peak current.
     - serious
     - Stage 3 NMOS sized for a saturation voltage of at most 0.12 V at its peak current at -40 C. The input pair's NWell is tied to its common source.
     - im3 at ss_cold. The crossings are not run yet.
   * - R4
     - At ss_hot 4kT is 9 % higher, rppd 11 % high and every constant-gm gm 11 % low, which gives 12.1 pA/rtHz.
     - serious
     - The whole OTA is held near 2.5 nV/rtHz differential at tt. The kit's PMOS has a 1/f corner near 5 MHz at the planned 200 um by 0.2 um, so the pair became 1200 um by 0.3 um a side at 0.8 mA, about 15 mS each.
     - noise row at five corners. The noise bench prints the OTA, network, source and bias shares.
   * - R5
     - A fixed tail allowance leaves the stage 1 tail in triode at ss_hot, where its output conductance carries supply ripple into the pair and mismatch makes it differential (42 dB at 1 MHz).
     - serious
     - vcm carries a replica tail allowance that tracks the saturation voltage. The tail is at least 1 um long with its gate referenced to vdd, and the CMFB pair gets the same allowance.
     - psrr_1m and psrr_48m at five corners with 20 mismatch samples.
   * - R6
     - The CMFB to stage 3 net lay inside the drawn core, where a bench cannot insert an injection source, so the common-mode margin could not be measured on the extracted core.
     - serious
     - The core has separate cmo and cmi pins, joined in the top level. The loop benches instantiate the blocks and break the loops at pins.
     - loop_cm, broken between cmo and cmi.
   * - R7
     - The stage 3 fault reruns im3 and the model at five corners, about 22 CPU minutes that the budget left out.
     - minor
     - CPU budget restated at about 71 CPU minutes.
     - The CI run's own time.
   * - C1
     - The stage 3 NMOS gates are driven directly by o2p and o2n, so their DC level sets the class AB quiescent current. With current-source loads a 5 % mismatch moves o2 by about 40 mV, and diode loads make o2 follow vdd. Nothing in the plan set that level.
     - serious
     - Stage 2 has its own common-mode loop, which forces the o2 common mode to vq, the gate voltage of a replica of the stage 3 NMOS fed from the stage 3 reference current. vq is a new pin between stage 3 and stage 2.
     - The quiescent bench (row iq3) at five corners with 20 mismatch samples, and the row im3_mismatch with 20 samples at ss_cold, its lowest corner.
   * - C2
     - The locked rows are judged on the schematic core, while the specification holds them to the extracted core, where wiring delay costs phase margin, Zin, IM3 and supply rejection.
     - serious
     - The core is drawn by layout/tisal_core.py. Its layout key in signoff/tisal.toml puts the extracted core into every bench of the models configuration, with the feedback network and the bias as schematics, and signoff/tisal_core.toml (kind analog) holds the core to zero DRC errors, an LVS match and the differential margin at five corners.
     - Every row of signoff/tisal.toml, on the extracted core; drc, lvs and pm_dm_drawn in signoff/tisal_core.toml.
   * - C3
     - No bench loaded the outputs with a next stage, so every row passed unloaded while 4 pF of following filter and wiring could push Zin above its limit.
     - serious
     - The next stage is defined as 2 pF from each output to vss and 10 kOhm differential (the input resistor of a following active-RC filter and its wiring). Every bench includes it.
     - Every bench, through the next_stage load.

Review of the first cut on transistors
--------------------------------------

The first cut on transistors, which met every locked row at the five corners on schematic netlists with estimated wire loads, was read again for what the rows do not show: loops that no bench broke, operating points, start-up waveforms, more mismatch samples and the kit's rule deck. Rows L1 to L8 are its findings. None failed a locked row at the five corners. Each was fixed at its cause and is now held by a bench, a row or a record, on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The stage 2 common-mode loop had no bench of its own. Broken at the gate of its amplifier with the whole TIA closed, it gave 51.0 deg at ff_cold and crossed at 3.1 MHz at tt, only 1.9 times below the output common-mode loop.
     - serious
     - The break is brought out as the core pins cm2o (sense node) and cm2i (amplifier input), joined in tisal. The output loop was lifted (CMFB capacitor 1 pF to 0.4 pF, pair at half the input pair's density) instead of slowing the stage 2 loop, which holds supply ripple off the stage 2 loads at 1 MHz. The stage 2 loop now crosses at 2.8 to 5.4 MHz and the output loop at 33 to 58 MHz, at least ten times above it.
     - loop_s2cm bench, row pm_s2cm (at least 50 deg at five corners); loop_cm, row pm_cm. Notes: Separation of the two common-mode loops.
   * - L2
     - The CMFB tail sat 1 to 14 mV below its saturation voltage at every corner, because its pair ran at 2.6 times the input pair's current density, above the source-gate voltage that the vcm allowance replicates.
     - serious
     - The CMFB pair runs at half the input pair's density and its tail at the stage 1 tail's density. The tail keeps 61 to 123 mV above saturation. The record then showed the CMFB mirror output and the stage 2 amplifier inputs at or below 30 mV at ss_hot, so the mirror doubled in width and the inputs went to 2 um fingers. Every transistor held to saturation now keeps 30 mV or more at the five corners. After the input pair grew (L7), the CMFB pair (180 um a side) and the vcm replica (21.75 um) were sized again from its density. Note: vcm replica and CMFB pair density.
     - make oprecord (doc/operating_points.md, five corners, schematic); psrr_1m and psrr_48m over 20 samples.
   * - L3
     - The stage 2 transconductors were 25 mV into triode at ff_hot, where vq was 0.33 V with 0.17 V dropped in their degeneration.
     - serious
     - The stage 3 output devices run denser (247 um, 38 fingers), which raises vq to 0.38 V at ff_hot, and the stage 1 and stage 2 degeneration drops fell to about 0.1 V (125 and 333 Ohm). They keep 50 mV above saturation at ff_hot.
     - make oprecord; loop_dm and im3 at ff_hot.
   * - L4
     - The diode-side cascode of the beta multiplier could not saturate (down to 130 mV short at ff_hot), because the unit's gate-source voltage had to hold two saturation voltages.
     - serious
     - The cascode unit is a diode stacked on the unit diode, so every NMOS unit of the bias, the outputs included, runs at vds = vgs of the unit. The old resistor string is gone. The vcm tail allowance rose from 0.165 to 0.19 V for the stage 1 tail at ff_cold.
     - make oprecord; startup at five corners; psrr over 20 samples. Note: Beta multiplier cascodes out of saturation.
   * - L5
     - After a 100 ns supply ramp at ss_cold the output stage stayed off for about 10 us, because the stage 2 integrator started at vdd and slewed down at 0.06 V/us.
     - serious
     - A start-up branch pulls the integrator node down while the o2 common mode is low and lets go 70 to 130 mV below vq, leaking at most 6 nA in operation.
     - turnon bench (100 ns ramp, 1 MHz tone), rows turnon (at most 5 us at five corners) and turnon_mismatch (20 samples at ss_cold). Note: Turn-on of the stage 2 integrator.
   * - L6
     - One mismatch sample at ff_cold cut the differential margin from 62.8 to 53.3 deg. The loop crossed at 408 MHz on a shelf where one dB of gain cost 7.8 deg, and the bias current and the class AB quiescent current, which rested on 0.13 um replica and mirror matching, moved the gain.
     - serious
     - Cz halved to 0.6 pF and Rc lowered to 90 Ohm with Cc at 9 pF, so the crossover sits at 180 to 290 MHz where the phase is flat and the slope steeper. The replica current is mirrored at L = 2 um at four times ib into four single output fingers. Over 20 samples the margin now stays within one degree of nominal. The lower Rc costs about 4 dB of IM3 at ss_cold.
     - row pm_dm_mismatch (20 samples at five corners); iq3 over 20 samples. Notes: Differential loop margin over mismatch, Stage 3 quiescent current over mismatch.
   * - L7
     - Noise was 11.97 pA/rtHz at ss_hot against 12, mostly the input pair's flicker and thermal noise.
     - minor
     - The pair grew to 900 um by 0.3 um a unit (four units), at the same 1.6 mA tail, and now sits in 10 um fingers.
     - noise row at five corners (11.16 pA/rtHz at ss_hot on the extracted core). Note: Input noise at ss_hot.
   * - L8
     - Cf (9 pF, 5991 um2) and each Cin plate (10 pF, 6659 um2) exceeded the largest single MIM device of the kit's full rule deck (MIM.g, 5625 um2), so the network could not be drawn as written.
     - minor
     - Cf is two plates of 4.5 pF a side, Cin three plates of 6.7 pF a side, the stage 2 integrator three plates of 4 pF and each Cc two plates of 4.5 pF. The largest cap_cmim of the project covers 4440 um2.
     - tisal_feedback read against the rule; drc of the drawn core in signoff/tisal_core.toml.

Findings made while closing the corners and drawing the core
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extracted core, with one device a finger, took 480 s for the tran bench at tt against 3 s for the schematic, which would have put the rows held over mismatch at about five CPU hours.
     - serious
     - Current tolerance abstol of 0.1 nA in both configurations (the Newton loop had needed six times the iterations of the schematic), the im3 step at 0.1 ns, the input pair in 10 um fingers, and im3 over mismatch at ss_cold alone.
     - The CI run's own time. Note: Run time of the extracted core.
   * - D2
     - At the crossing of fast transistors with wcs resistors at 1.08 V and 85 C, the stage 3 quiescent current was 1.22 mA a side at nominal devices (1.244 mA after the vcm replica was resized, doc/crossings.md at commit 2dcc1f3), 2 to 4 % above the 1.2 mA floor that iq3 holds at the five corners, so a mismatch sample there would fall below it. The VGS over R reference is 27 % below its typical value there, with a low threshold and a high resistor together.
     - minor
     - None yet. The five corners hold iq3 with 0.13 mA of room over 20 samples. Raising the replica current by 10 % would clear the crossing at the cost of about 0.4 mW at tt, and a reference that follows neither the resistor nor the threshold would need a new bias branch.
     - make crossings (doc/crossings.md), the quiescent bench at ff_low_hot.
   * - D3
     - Lowering Rc for the margin over mismatch (L6) lowered the stage 1 gain at the IM3 tones, so IM3 at ss_cold fell by about 4 dB. The worst of 20 samples there is below the 70 dB stretch goal on the extracted core, though above the 60 dB limit.
     - minor
     - None: Rc and Cc trade the ff_cold margin against IM3 at about 0.55 dB a degree, and the margin is the binding requirement.
     - im3 and im3_mismatch rows; the stretch row at five corners.
   * - D4
     - ngspice finds the DC operating point of the whole TIA with the extracted core hard at low supply and cold. In the sign-off run, loop_cm at ss_cold and psrr and quiescent on one sample at ss_cold failed dynamic and true gmin stepping and source stepping and were settled by ngspice's transient fallback, which signoff notes. The figures agree with a run whose operating point converged by gmin stepping within 0.2 deg (pm_cm at ss_cold, 84.11 against 84.31 deg). At the crossing of ss transistors with bcs passives, 1.08 V and -40 C, the loop_cm run was still in its transient fallback after 20 minutes and was stopped.
     - minor
     - More gmin steps, more source steps and a larger iteration limit did not make every run converge, and 100 source steps was slower than the fallback. The loop_cm deck now sets ngspice's transient fallback to 10 ns steps over 4 us (optran), against its default of 100 ns over 10 us. At the crossing it then settles in a few minutes and gives 80.91 deg, against 80.46 deg with the stepping skipped.
     - signoff's operating-point notes in the sign-off run; make crossings (doc/crossings.md at commit e9c1131, every crossing with a figure).

Findings made while building the model
--------------------------------------

The model bench fits the Verilog-A stage model at every corner and compares its IM3 with the extracted core. Building it showed where the product comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model of differential stages alone, each a transconductance with its cube into its output admittance, gave 83.08 dB at tt against 79.06 dB on the extracted core, 4 dB too optimistic. With a common-mode-only load on o2 the schematic TIA gives 87.49 dB against 79.68 dB, so most of the product is stage 2's square on the o2 common mode (35, 80 and 115 MHz), multiplied in stage 3 with the differential o2 swing.
     - serious
     - The model carries common-mode admittances, the even terms of each stage's common-mode current and its common-mode by differential-mode products. The circuit is left as it is: IM3 holds the 60 dB limit with 11 dB of room at ss_cold, and a common-mode-only load on o2 would lift it by about 8 dB, which would clear the 70 dB stretch goal over mismatch.
     - model_im3 at five corners (0.00 to 1.34 dB in the sign-off run at commit 0abcd97). Note: Model IM3 against the transistors.
   * - M2
     - The stage 2 common-mode output admittance, loaded by stage 3 and the output common-mode loop, has a negative real part near 80 MHz and a resonance with a Q of about 5 near 85 MHz. Sums of real poles missed it by 54 %, and the closed-loop o2 common mode is sensitive to its phase.
     - serious
     - Vector fitting with complex pole pairs, three second-order sections for every admittance.
     - fit_error_pct from the model bench, at most 1.01 % at the five corners.
   * - M3
     - OpenVAF compiled ddt() of a real variable built from node voltages with a lag equal to one section's default pole, so capacitive terms acting on a variable were lossy and up to 6 times too large. The model was 3.2 dB off at tt while every fit was within 0.6 %.
     - serious
     - ddt() taken on node voltages only. The bench runs each compiled stage alone through the held-output measurement and stops when it differs from its block simulations by more than 5 %.
     - fit_error_pct from the model bench.
   * - M4
     - The extracted core is not exactly symmetric. It puts 0.5 mV of common mode on o2 at the tone frequencies and even-order products on the differential output, which a symmetric model cannot carry. At tt the model is 0.96 dB from the schematic TIA and 0.19 dB from the extracted core.
     - minor
     - None: the difference is within the 3 dB limit at every corner.
     - model_im3 at five corners.
   * - M5
     - The planted stage 3 fault was to be the crossed PMOS mirror at half width. On the extracted core it lowers IM3 by 3.6 to 5.4 dB, to 67.5 dB at ss_cold, and fails no row. The diode side at half width (a 24x mirror) and the two sizes swapped fail none either, the worst being 62.1 dB of IM3 at ss_cold.
     - minor
     - None in the circuit: the CMFB takes up the PMOS drive that the mirror loses, so the output stage tolerates a 2:1 error there. The planted fault is the replica mirror's output at half width instead, which halves the class AB quiescent current and fails im3 at four corners (52.1 dB at ff_hot), iq3 at all five and pm_dm at ff_hot.
     - Faults stage3_replica_mirror_half (im3) and stage3_replica_mirror_half_model (im3_model) in signoff/tisal.toml.

Review of the drawn core
------------------------

The landed core, drawn, extracted and signed off with the model and the datasheet, was read again as a new user meets it: a clean clone with an empty HOME running `.ci/run`, timed bench by bench from its run folders, and the extracted netlist read for its device count and for the capacitance of every matched pair of nets. Rows K1 to K4 are its findings. None failed a locked row, but K1 left CI without a verdict on one run in two.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - One of two clean-clone runs of `.ci/run` ended SIGNOFF ERROR after 38 minutes. The two entries of the stage 3 fault built the layout side by side, and the kit's PCell library, which writes a scratch file of fixed name into Python's temporary folder and deletes it, raised FileNotFoundError in one of them.
     - serious
     - Every KLayout call of the build (the PCells of layout/tisal_core.py, the picture of `make layout-png`) runs with TMPDIR set to a folder of its own under build/tmp.
     - Clean-clone runs of `.ci/run` with an empty HOME and the three faults built side by side: green at commit 3128a3e (330 s) and at a7beaa1 (321 s), both configurations SIGNOFF PASS. Note: Layout: side-by-side builds raced on the PCell library's scratch file.
   * - K2
     - CI took 28 to 38 minutes on 8 cores, 185 and 244 CPU minutes, against a budget of 75. Every bench simulated Magic's netlist of the core, one device a finger (1,115 MOS instances against 56 transistors in the schematic), the quiescent bench spent 18 s a run on an operating point, and the stage 3 fault reran the five im3 transients.
     - serious
     - `make layout` merges the fingers of each schematic transistor into one instance with m (layout/merge.py), and the extracted key of the core's cell puts that netlist into every bench of signoff/tisal.toml; Magic's own netlist stays in signoff/tisal_core.toml. At tt both netlists give the same figures on every bench, 6 to 20 times faster (doc/merged_netlist.md). The quiescent bench is a transient of 10 us from 0 V. The stage 3 fault sits on zin, its cheapest failing row.
     - The timed clean-clone run of `.ci/run` at commit a7beaa1: 27.6 CPU minutes (user and system) and 321 s on 8 cores, against 75 and 12 minutes; doc/cpu_time.md gives it bench by bench from the run folders. Notes: CPU time of the sign-off; Quiescent current from a transient; Supply rejection: operating point of a mismatch sample.
   * - K3
     - The core's halves did not mirror. Extracted, outp carried 197.7 fF against 154.5 on outn, inp 199.5 against 226.5 on inn, inn 32.8 fF to the tail's gate against 1.4 from inp, and vq and cmo coupled to one output only. The capacitor row ran along the top in one group, and the Rd and Rz pairs had no dummies. The nominal extracted supply rejection at tt, 76.9 and 63.5 dB at 1 and 48 MHz, was set by the wiring, not by device mismatch.
     - serious
     - The n half is drawn as the reflected p half with its nets swapped, device by device, and the script checks each pair. The input pair and the stage 1 loads are ABAB over BABA, every MIM pair sits at mirrored places, every matched resistor has a dummy strip on each side, and nets that are not pairs take symmetric tracks and mirrored trunks. Every pair's totals agree within 1.7 % and every coupling within tolerance, and the nominal supply rejection at tt is 126.6 and 83.1 dB. The worst of 20 samples (54.5 dB at 1 MHz at ss_hot, 36.1 dB at 48 MHz at ss_cold, sign-off run at commit 3128a3e) is now set by device mismatch, as on the schematic (55.65 and 36.0 dB).
     - `make symmetry` (doc/symmetry.md); lvs and the crossquad_drain fault in signoff/tisal_core.toml. Note: Layout: halves in mirror image.
   * - K4
     - The vcm replica ran at 0.67 uA/um and the CMFB pair at 0.33 uA/um against the input pair's 0.44 to 0.47, left from the pair's earlier size, so vcm sat 15 to 23 mV below what the tail allowance intends, and the netlist comments no longer held.
     - minor
     - The replica is 21.75 um (within 2 mV of the pair's source-gate voltage at the five corners) and the CMFB pair 180 um a side, half the pair's density as its block states.
     - doc/operating_points.md at the five corners; psrr, im3 and pm_cm rows. Note: vcm replica and CMFB pair density.

Review of the repaired core
---------------------------

The repaired core was read again by a reviewer of the macro plan, who set up the project on a stock machine and measured the drawn routes from the GDS. Rows P1, P2 and P5 are fixed here. P3 (the core's devices fill about a fifth of its area) and P4 (the layout script has grown into a placer and a channel router) stand for the drawn leaves and the macro: each leaf gets a short script of its own, and the area is budgeted block by block when the leaves are drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With Debian's python3 first on PATH, `python3 -m pip install` in `.ci/run` and in the README's set-up stopped with "externally-managed-environment", so CI never started on a stock Debian or Ubuntu machine.
     - serious
     - make builds build/venv with `python3 -m venv --system-site-packages` from the pinned requirements.txt and runs every target, and the `python3` that signoff calls, from it. The set-up is `make` and `make test`, and `.ci/run` installs python3-venv where the trial venv cannot be made.
     - `.ci/run` on a clean clone with an empty HOME and /usr/bin first on PATH (Debian's Python 3.13), at commit 8a2f3b7: green in 411 s and 33.5 CPU minutes, both configurations SIGNOFF PASS.
   * - P2
     - design/sizing/bias.py sized the vcm replica at 22.5 um while circuits/tisal_bias.sp draws 21.75 um, and 28 more sizes of the sizing scripts disagreed with the netlists.
     - minor
     - The sizing scripts compute what follows from their inputs and read the sizes that later sweeps set from the netlists (design/netlists.py), so no size is typed twice.
     - tests/test_sizing.py, which sweeps the gm/ID tables and holds every size and value that the scripts give to the netlists.
   * - P5
     - Magic extracts capacitance only, so every bench simulated the drawn wiring as zero ohms. From the landed GDS the inp route was 110.6 Ohm to the pair's gates, outp 12.2 Ohm and vsop 8.4 Ohm, the supplies dropped up to 47 mV, and the stage 1 tail sat 27.8 mV from its diode. Put back into the schematic, that wiring took pm_dm to 23.7 deg at ff_cold, the power to 9.46 mW and iq3 at ss_hot to 1.139 mA.
     - serious
     - TopMetal1 pins beside the devices they serve, gate buses under the input pair, via arrays on every output finger, 1 um tracks, cut arrays at every capacitor and resistor terminal, and a TopMetal1 supply grid. layout/routes.py computes each route from the GDS with the sheet and cut resistances of the kit's Magic deck, `make layout` writes the listed routes into an include that every bench simulates at the core's pins, and `make wiring` puts the wiring of every net back into the schematic. The routes are 0.42, 0.98 and 0.46 Ohm, the worst supply drop 4.4 mV and every mirror offset under 1 mV.
     - Every row of signoff/tisal.toml at its corners with the routes in the benches, and the fault inp_route_narrow (pm_dm); doc/routes.md; doc/wiring.md. Note: Wiring resistance of the drawn core.

Review of the modes plan
------------------------

The plan of the two modes was read by a reviewer who had no part in it, by hand calculation, and the findings were checked with short simulations on the landed extracted core. Rows V1, V2, V6 and V7 concern the narrow setting and were closed with the figures of the sign-off run at commit e7f1a67 (`.ci/run` on a clean clone, extracted core). V3 to V5 and V8 concern the negative-conductance setting and are closed with the figures of run B, the sign-off run at commit c249ca9 (`.ci/run` on a clean clone, extracted core), except V8, whose row stays unmet and pending. Where V6 concerns the margin with both modes on, its row gives run B's figures too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A hand calculation put the narrow setting's -3 dB point at ss_hot at 2.43 MHz, below its 2.5 MHz floor, with Rf (Cf + Cx) 1.22 times nominal. Checked on the extracted core, it does not hold as stated: the row's reference, Z_T at 1 MHz, is already 0.4 dB down, which lifts the measured point by about 9 %.
     - not a fault as stated
     - Cx of five 8 pF plates a side with Rx of 245 Ohm: the -3 dB point spans 2.757 MHz (ss_hot) to 3.806 MHz (ff_cold), and Z_T at 1 MHz 64.58 to 65.96 dBOhm.
     - Rows bw_narrow and zt_narrow at the five corners.
   * - V2
     - A minimum-length switch has about 40 mV of overdrive at ss_cold, so its on-resistance moves with the blockers that it carries. Found here as well: the input common mode sits at 0.48 to 0.79 V, not 0.40 V, so 100 um at 0.5 um came to 53 Ohm at ss_cold.
     - serious
     - An NMOS of 160 um at 0.5 um: 33 Ohm and 0.21 V of overdrive at ss_cold, at most 38.5 Ohm at any corner, 0.37 pF of gate capacitance on each virtual ground. In the im3_narrow runs it carries 0.35 to 0.38 mA peak with 6 to 7 mV across it.
     - Rows im3_narrow (72.22 dB at ss_cold) and bw_narrow at five corners; the switch's current and voltage printed by the im3 deck.
   * - V6
     - The narrow branch is nearly a resistor at the loop crossover and costs more margin than planned: with Rx near 220 Ohm and the real switch the margin with nb high was 50.7 deg at ff_hot.
     - serious
     - Rin raised from 40 to 50 Ohm, which leads the feedback factor at the crossover in both settings, and Rx set to 245 Ohm (about 280 Ohm with the switch). The margin with nb high is 54.48 deg at ff_cold, the worst corner, and the wide setting's worst rose from 59.72 to 60.77 deg. Note: Differential margin of the narrow setting.
     - Rows pm_dm_narrow at five corners and pm_dm_narrow_mismatch over 20 samples at ff_cold (54.21 deg); the fault rx_short, which takes pm_dm_narrow to 42.88 deg at ff_cold in the same run. With the gn cell in place, and 18 pF of Cd across the Cin nodes in the narrow setting, run B gives pm_dm_narrow 59.3 deg at ff_cold (58.02 over 20 samples) and, with gn high as well, pm_dm_both 54.97 deg at ff_cold (54.46 over 20 samples); rx_short takes pm_dm_narrow to 46.08 deg.
   * - V7
     - With the specification's tones the product falls at 5 MHz, above the narrow channel, where Z_T is 6 dB down, so the narrow setting's IM3 would judge no signal of a 2 MHz channel.
     - minor
     - The im3 deck takes its tones and window as parameters. The narrow row moves the second tone to 79 MHz, so the product falls at 1 MHz, and takes it over a 1 us window.
     - Row im3_narrow at five corners: 72.22 dB at ss_cold, 82.04 at tt.
   * - V3
     - The cell's conductance reaches the loop's crossover, and its capacitance sits on the virtual grounds without the Rin zero. The first cut (pair 860 um by 0.56 um, a 150 Ohm and 15 pF branch to ground switched by gn, Cin 20 pF) gave 46.1 deg with both modes on at ff_hot and, with gn low, 49.7 deg for pm_dm_narrow at ff_cold.
     - serious
     - The gate low-pass was ruled out by its resistor's noise (about 180 Ohm in a gate already equals the device's channel noise). The branch switched by gn gives back the real part above the band, with its capacitors meeting at its switch so that the common-mode loop does not see them. Cd across the two Cin nodes, 2 pF in the wide setting and 18 pF with nb high, makes up for the cell's capacitance; 52 pF of Cin to ground instead took pm_cm at ff_hot to 47 deg. Note: Loop margins with the negative-conductance cell.
     - Rows pm_dm_gn (53.68 deg at ff_hot, 52.98 over 20 samples there), pm_dm_both (54.97 deg at ff_cold, 54.46 over 20 samples there), pm_cm_gn (67.18 deg) and pm_dm (57.47 deg with gn low) at five corners, run B.
   * - V4
     - The cell's noise breaks the 12 pA/rtHz row. Found here: the fast hot corner binds, not ss_hot, because the constant-gm current gives the cell 5.2 mS at the bcs corners; at 0.56 um the pair put noise_gn at 12.50 pA/rtHz at ff_hot.
     - serious
     - The pair at 1200 um by 0.78 um; the cell's bias nine tenths constant-gm and one tenth VGS over R, which takes out the temperature term and centres the cell at 3.82 to 4.88 mS; sinks degenerated by 1.24 kOhm, as far as the headroom at ss_hot allows. The noise bench prints the shares of the cell's pair, its sinks and the rest. Note: Noise with gn high at the fast hot corner.
     - Rows noise_gn (11.89 pA/rtHz at ff_hot, 10.51 at tt) and gneg_ms (3.824 to 4.876 mS) at five corners, run B.
   * - V5
     - The modes' rows could break the CPU budget of 150 CPU minutes.
     - serious
     - Start-up, overload and power with gn high share one transient deck (benches/overload.sp). The drawn core is simulated through its merged netlist, and the leaves stay schematics.
     - The timed clean-clone run B: 62.6 CPU minutes and 708 s on 8 cores against 150 CPU minutes and 25 minutes; a later clean-clone run at 0d1af97 with the same figures took 69.4 CPU minutes and 789 s, bench by bench in doc/cpu_time.md.
   * - V8
     - The gn setting's in-band gain is capped near its row. Found here: the product comes from stage 3 and follows the network's noise gain at 5 MHz, which the cell lowers by cancelling the conductance at the virtual grounds but not their susceptance; no source outside the loop was found.
     - serious
     - Cd is switched in with nb only, so its susceptance stays off the virtual grounds in the wide setting (6.44 dB at tt against 4.84 with it on). Five attempts are recorded in the note Source of the in-band product; none holds the slow corners, where the cell's conductance is bound by the resistor spread and the noise at ff_hot, and the susceptance by pm_dm_gn.
     - Row im3_inband_gain at five corners, run B: 6.23 dB at tt, 7.35 and 7.43 at the fast corners, and 5.35 and 5.15 dB at ss_cold and ss_hot, unmet and in signoff/pending.
