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
     - The quiescent bench (row iq3) at five corners with 20 mismatch samples, and the row im3_mismatch with 20 samples at ss_cold, ss_hot and ff_hot.
   * - C2
     - The locked rows are judged on the schematic core, while the specification holds them to the extracted core, where wiring delay costs phase margin, Zin, IM3 and supply rejection.
     - serious
     - A configuration of kind analog for the drawn core will run every locked row on the extracted core with schematic passives, with its CPU time budgeted.
     - Not built yet (pending: the drawn core and its configuration).
   * - C3
     - No bench loaded the outputs with a next stage, so every row passed unloaded while 4 pF of following filter and wiring could push Zin above its limit.
     - serious
     - The next stage is defined as 2 pF from each output to vss and 10 kOhm differential (the input resistor of a following active-RC filter and its wiring). Every bench includes it.
     - Every bench, through the next_stage load.
