# Tisal baseband transimpedance amplifier

Tisal is a fully differential transimpedance amplifier (TIA) for the baseband of a receiver with a current-mode passive mixer, on IHP SG13G2. The mixer current enters two virtual grounds, inp and inn, and leaves as a differential voltage at outp and outn with a transimpedance of 66 dBOhm (2 kOhm differential) and a bandwidth of at least 10 MHz. Each virtual ground is held to vss by 20 pF in series with 50 Ohm, so blockers far from the band see a low input impedance. The nb pin selects a narrow setting for 2 MHz channels, with its -3 dB point between 2.5 and 4.5 MHz and the same transimpedance (Narrow bandwidth setting).

The amplifier is a three-stage OTA with no Miller capacitor. Its loop is kept stable by zeros: Rf with Cf and Rin with Cin in the feedback network, Rc with Cc at the first-stage output, and the Rz Cz doublet in the loads of the second stage. The first stage is a PMOS pair with degenerated NMOS loads. The second stage is a wideband NMOS transconductor stage with AC-coupled PMOS loads, and a slow common-mode loop of its own holds its output level at vq. The output stage is class AB, with the NMOS devices driven directly and the PMOS devices through a crossed mirror, and its quiescent current is set by a replica of the NMOS output finger whose gate voltage is vq. A continuous-time common-mode feedback amplifier (CMFB) holds the output common mode at vcm. A cascoded beta multiplier with a start-up branch biases every block, and a VGS over R reference feeds the output-stage replica. Nothing is trimmed. The IP has no logic: nb drives two inverters and the gates of the narrow setting's switches, which are simulated as transistors in every bench.

## Block diagram

```
                Rf 1 kOhm || Cf 9 pF
          +--------/\/\/\--------------+
          |                            |
 inp >----+------->| inp        outp |-+------> outp
          |        |                 |
         Rin       |   tisal_core    |
         50 Ohm    |                 |
          |        |  stage 1 --> stage 2 --> stage 3 (class AB)
         Cin       |  PMOS pair    gm, Rz Cz   crossed mirror
         20 pF     |  Rc Cc        o2 at vq    replica sets Iq
          |        |                 |
         vss       |  CMFB: outp, outn against vcm, drives stage 3 PMOS
                   |                 |
 inn >-------------| inn        outn |--------> outn
                   |  vcm  ibn  ibp  |
                   +-----------------+
                         |
                    tisal_bias: beta multiplier, start-up,
                    VGS over R reference, vcm replica

 Narrow branch, from each output to its virtual ground, on with nb high:

 outp --||-- Cx 40 pF --/\/\/\-- Rx 245 Ohm --| NMOS switch |-- inp
                                               gate: nb through two inverters

 Cd across the two Cin nodes: 2 pF, and 16 pF more through an NMOS switch
 at ground with nb high.

 tisal_gneg across inp and inn, on with gn high: cross-coupled PMOS pair
 with its tail on ibg of tisal_bias, degenerated NMOS sinks, and a 150 Ohm
 and 15 pF branch at each virtual ground, switched with gn.

 inn and outn carry the same network as inp and outp.
```

The core (tisal_core) is drawn, 495.5 um by 483.1 um, with its two halves mirrored about a vertical axis (doc/symmetry.md gives the capacitance of every matched pair of its nets). The benches simulate Magic's extraction of it with the fingers of each transistor merged into one instance, which gives the figures of Magic's own netlist (doc/merged_netlist.md). Magic extracts capacitance only, so the resistance of the routes of inp, inn, outp, outn, vsop and vson, computed from the GDS (0.42, 0.98 and 0.46 Ohm from each pin to the farthest device it serves, doc/routes.md), is simulated in series at the core's pins. The pins of these nets and of the supplies are on TopMetal1 beside the devices, for the level above to reach on wide metal. The feedback network (tisal_feedback) and the bias (tisal_bias) are schematics at the top level (tisal), joined to the core through estimated route capacitances of 60 fF on each signal net and 100 fF on vcm, ibn and ibp.

## Ports

The top level is tisal in circuits/tisal.sp.

| Pin | Direction | Function |
|---|---|---|
| inp | input | virtual ground, mixer current in |
| inn | input | virtual ground, mixer current out |
| outp | output | differential output, positive side, common mode at vcm |
| outn | output | differential output, negative side |
| nb | input | bandwidth setting, a CMOS level of the 1.2 V domain: low for the wide setting (the specification's rows), high for the narrow setting |
| gn | input | negative-conductance setting, a CMOS level of the 1.2 V domain: high turns tisal_gneg on, and only while the mixer drives the inputs (Rule of use) |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The TIA inverts: a current into inp and out of inn drives V(outp, outn) negative. The input and output common modes are set inside the IP, so no bias or reference pin is needed. The virtual grounds sit at vcm as well, because Cin blocks DC and the source has no common-mode path. vcm is made from a replica of the input device and follows supply, process and temperature, so the next stage must accept the output common-mode range given with the DC levels in the results section.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 85 C |
| Source | mixer current between inp and inn, 400 Ohm differential in parallel, no common-mode path |
| Load | 2 pF from each output to vss and 10 kOhm across the outputs (the input of a following active-RC filter) |
| Largest input tested | two tones of 0.3 mA peak each (the IM3 condition) |

Figures are given at the five corners below, where the passives follow the transistors' extreme.

| Corner | Transistors | vdd | Temperature | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 85 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |
| ff_hot | fast | 1.32 V | 85 C | bcs |

The transimpedance is V(outp, outn) over the source current, so current lost into the 400 Ohm counts against it. Input-referred noise is the differential output noise over the transimpedance, with every device of the bench noisy, the 400 Ohm included. The IM3 figure is 20 log10(0.3 mA / I_im3), where I_im3 is the output product divided by the transimpedance at its frequency. Supply rejection is the vdd ripple over the differential output.

## Results

Every row of the sign-off configuration is listed, the locked rows of the specification first and the project's own after them. Least, typical and greatest are taken over the five corners at nominal devices, and the typical figure is the one at tt. Rows held over mismatch give their worst fixed-seed sample beside that nominal spread. Where a row is judged on mismatch samples alone, its nominal spread comes from a separate run at nominal devices of the same bench. Each line names its source (schematic netlists, the extracted core or the model) and the run that gave it. A run's commit is the last commit that changed what it simulates, found for a sign-off run by matching the input hashes recorded in its report.json. The status is judged on that source's own figures against the limit, and a stretch row gates nothing. Note that the schematic is exactly symmetric at nominal devices, so its nominal supply rejection (run E) is set by numerical error alone and only its samples carry meaning.

<!-- results: generated by make datasheet (records/results.py) -->
| Run | Command | Commit | Netlists |
|---|---|---|---|
| A | `signoff run signoff/tisal.toml` | c249ca9 | extracted core (Magic's netlist, fingers merged), feedback network and bias as schematics |
| B | `signoff run signoff/tisal_core.toml` | c249ca9 | extracted core (Magic's netlist), feedback network and bias as schematics |
| C | `signoff sim signoff/tisal.toml BENCH --schematic` | c249ca9 | schematics |
| D | `signoff sim signoff/tisal.toml psrr quiescent --samples 0`; `signoff sim signoff/tisal.toml psrr --samples 0 --at nb=1` | c249ca9 | extracted core (Magic's netlist, fingers merged), feedback network and bias as schematics |
| E | `signoff sim signoff/tisal.toml psrr quiescent --samples 0 --schematic`; `signoff sim signoff/tisal.toml psrr --samples 0 --at nb=1 --schematic` | c249ca9 | schematics |
| F | `signoff run signoff/tisal.toml`, bench model | c249ca9 | Verilog-A model |

| Row | Limit | Source | Least | Typical | Greatest | Worst sample | Run | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | 64 to 68 dBOhm | schematic | 65.83 | 65.83 | 65.83 |  | C | met |
|  |  | extracted core | 65.83 | 65.83 | 65.83 |  | A | met |
| function | 64 to 68 dBOhm | schematic | 64.9 | 65.83 | 66.67 |  | C | met |
|  |  | extracted core | 64.9 | 65.83 | 66.67 |  | A | met |
| zt_1mhz | 64 to 68 dBOhm | schematic | 64.9 | 65.83 | 66.67 |  | C | met |
|  |  | extracted core | 64.9 | 65.83 | 66.67 |  | A | met |
| bandwidth | at least 10 MHz | schematic | 14.77 | 18.1 | 22.61 |  | C | met |
|  |  | extracted core | 14.83 | 18.18 | 22.72 |  | A | met |
| zin | at most 100 Ohm | schematic | 50.39 | 55.27 | 60.52 |  | C | met |
|  |  | extracted core | 60.53 | 65.68 | 71.08 |  | A | met |
| pm_dm | at least 50 deg | schematic | 63.13 | 70.85 | 77.42 |  | C | met |
|  |  | extracted core | 57.47 | 64.68 | 70.77 |  | A | met |
| pm_cm | at least 50 deg | schematic | 66.71 | 83.27 | 97.57 |  | C | met |
|  |  | extracted core | 65.81 | 81.9 | 96.82 |  | A | met |
| startup | 64 to 68 dBOhm | schematic | 64.9 | 65.83 | 66.67 |  | C | met |
|  |  | extracted core | 64.9 | 65.83 | 66.67 |  | A | met |
| noise | at most 12 pA/rtHz | schematic | 8.469 | 9.904 | 11.17 |  | C | met |
|  |  | extracted core | 8.469 | 9.904 | 11.17 |  | A | met |
| psrr_1m | at least 45 dB | schematic | 107.6 | 108.8 | 110 | 52.09 (ss_cold sample 3) | E, C | met |
|  |  | extracted core | 108.5 | 108.9 | 109.3 | 50.35 (ss_hot sample 19) | D, A | met |
| psrr_48m | at least 30 dB | schematic | 73.33 | 73.78 | 74.44 | 35.33 (ss_cold sample 7) | E, C | met |
|  |  | extracted core | 68.97 | 69.68 | 70.63 | 35.77 (ss_cold sample 19) | D, A | met |
| im3 | at least 60 dB | schematic | 71.5 | 78.84 | 82.46 |  | C | met |
|  |  | extracted core | 69.84 | 77.92 | 81.3 |  | A | met |
|  |  | model | 71.48 | 78.87 | 83.57 |  | F | met |
| im3_stretch | at least 70 dB (stretch) | schematic | 71.5 | 78.84 | 82.46 |  | C | met (stretch) |
|  |  | extracted core | 69.84 | 77.92 | 81.3 |  | A | unmet (stretch) |
|  |  | model | 71.48 | 78.87 | 83.57 |  | F | met (stretch) |
| power | at most 9 mW | schematic | 8.031 | 8.031 | 8.031 |  | C | met |
|  |  | extracted core | 8.04 | 8.04 | 8.04 |  | A | met |
| model_im3 | at most 3 dB | model against the schematic | 0.03 | 0.04 | 0.95 |  | C | met |
|  |  | model against the extracted core | 0.62 | 0.95 | 2.27 |  | A | met |
| iq3 | at least 1.2 mA | schematic | 1.464 | 1.696 | 1.829 | 1.326 (ss_hot sample 20) | E, C | met |
|  |  | extracted core | 1.465 | 1.699 | 1.837 | 1.22 (ss_hot sample 3) | D, A | met |
| im3_mismatch | at least 60 dB | schematic | 71.5 | 78.84 | 82.46 | 69.17 (ss_cold sample 3) | C | met |
|  |  | extracted core | 69.84 | 77.92 | 81.3 | 66.64 (ss_cold sample 13) | A | met |
| im3_model | at least 60 dB | model, at the schematic's operating point | 71.47 | 78.8 | 83.41 |  | C | met |
|  |  | model, at the extracted core's operating point | 71.48 | 78.87 | 83.57 |  | A | met |
| pm_s2cm | at least 50 deg | schematic | 70.25 | 74.03 | 77.11 |  | C | met |
|  |  | extracted core | 55.94 | 62.41 | 67.94 |  | A | met |
| turnon | at most 5 us | schematic | 1.06 | 1.36 | 2.3 |  | C | met |
|  |  | extracted core | 1.05 | 1.74 | 3.78 |  | A | met |
| turnon_mismatch | at most 5 us | schematic | 1.06 | 1.36 | 2.3 | 3.68 (ss_cold sample 3) | C | met |
|  |  | extracted core | 1.05 | 1.74 | 3.78 | 3.78 (ss_cold sample 2) | A | met |
| pm_dm_mismatch | at least 50 deg | schematic | 63.13 | 70.85 | 77.42 | 61.74 (ff_cold sample 12) | C | met |
|  |  | extracted core | 57.47 | 64.68 | 70.77 | 56.97 (ff_cold sample 8) | A | met |
| zt_narrow | 64 to 68 dBOhm | schematic | 64.58 | 65.34 | 65.96 |  | C | met |
|  |  | extracted core | 64.58 | 65.35 | 65.96 |  | A | met |
| bw_narrow | 2.5 to 4.5 MHz | schematic | 2.757 | 3.194 | 3.807 |  | C | met |
|  |  | extracted core | 2.757 | 3.195 | 3.807 |  | A | met |
| zin_narrow | at most 100 Ohm | schematic | 46.03 | 52.03 | 58.77 |  | C | met |
|  |  | extracted core | 54.99 | 61.66 | 69.09 |  | A | met |
| pm_dm_narrow | at least 50 deg | schematic | 64.3 | 72.77 | 80.34 |  | C | met |
|  |  | extracted core | 59.3 | 67.27 | 74.17 |  | A | met |
| pm_dm_narrow_mismatch | at least 50 deg | schematic | 64.3 | 72.77 | 80.34 | 61.54 (ff_cold nb=1 sample 12) | C | met |
|  |  | extracted core | 59.3 | 67.27 | 74.17 | 58.02 (ff_cold nb=1 sample 14) | A | met |
| pm_cm_narrow | at least 50 deg | schematic | 96.41 | 109.4 | 116.1 |  | C | met |
|  |  | extracted core | 98.33 | 109 | 116.3 |  | A | met |
| noise_narrow | at most 12 pA/rtHz | schematic | 8.498 | 9.955 | 11.25 |  | C | met |
|  |  | extracted core | 8.497 | 9.955 | 11.25 |  | A | met |
| psrr_1m_narrow | at least 45 dB | schematic | 114.5 | 116 | 117.8 | 52.66 (ss_cold nb=1 sample 3) | E, C | met |
|  |  | extracted core | 109.3 | 110 | 110.5 | 50.88 (ss_cold nb=1 sample 15) | D, A | met |
| psrr_48m_narrow | at least 30 dB | schematic | 81.35 | 82.89 | 84.5 | 39.61 (ss_cold nb=1 sample 7) | E, C | met |
|  |  | extracted core | 77.76 | 78.33 | 79.32 | 39.22 (ss_cold nb=1 sample 19) | D, A | met |
| im3_narrow | at least 60 dB | schematic | 73.56 | 82.57 | 93.4 |  | C | met |
|  |  | extracted core | 72.23 | 81.59 | 91.88 |  | A | met |
| mode_switch | at most 5 us | schematic | 0.5 | 0.5 | 0.5 |  | C | met |
|  |  | extracted core | 0.5 | 0.5 | 0.5 |  | A | met |
| gneg_ms | 3.8 to 5.2 mS | schematic | 3.824 | 4.278 | 4.876 |  | C | met |
|  |  | extracted core | 3.824 | 4.278 | 4.876 |  | A | met |
| zt_gn | 64 to 68 dBOhm | schematic | 64.96 | 65.91 | 66.78 |  | C | met |
|  |  | extracted core | 64.96 | 65.91 | 66.78 |  | A | met |
| pm_dm_gn | at least 50 deg | schematic | 60.24 | 67.45 | 73.28 |  | C | met |
|  |  | extracted core | 53.68 | 60.92 | 66.58 |  | A | met |
| pm_cm_gn | at least 50 deg | schematic | 68.31 | 83.91 | 96.07 |  | C | met |
|  |  | extracted core | 67.18 | 82.29 | 94.98 |  | A | met |
| pm_dm_both | at least 50 deg | schematic | 61.05 | 69.13 | 75.83 |  | C | met |
|  |  | extracted core | 54.97 | 62.63 | 69.04 |  | A | met |
| pm_dm_both_mismatch | at least 50 deg | schematic | 61.05 | 69.13 | 75.83 | 60.18 (ff_cold gn=1 nb=1 sample 1) | C | met |
|  |  | extracted core | 54.97 | 62.63 | 69.04 | 54.46 (ff_cold gn=1 nb=1 sample 8) | A | met |
| pm_dm_gn_mismatch | at least 50 deg | schematic | 60.24 | 67.45 | 73.28 | 59.98 (ff_hot gn=1 sample 15) | C | met |
|  |  | extracted core | 53.68 | 60.92 | 66.58 | 52.98 (ff_hot gn=1 sample 3) | A | met |
| zin_gn | at most 100 Ohm | schematic | 51.09 | 53.94 | 58.96 |  | C | met |
|  |  | extracted core | 61.24 | 63.43 | 68.21 |  | A | met |
| noise_gn | at most 12 pA/rtHz | schematic | 9.028 | 10.51 | 11.89 |  | C | met |
|  |  | extracted core | 9.028 | 10.51 | 11.89 |  | A | met |
| im3_gn | at least 60 dB | schematic | 71.75 | 80.4 | 85.11 |  | C | met |
|  |  | extracted core | 69.4 | 78.67 | 83.36 |  | A | met |
| im3_inband_gain | at least 6 dB | schematic | 5.13 | 6.17 | 7.36 |  | C | unmet, pending |
|  |  | extracted core | 5.15 | 6.23 | 7.43 |  | A | unmet, pending |
| startup_gn | 64 to 68 dBOhm | schematic | 64.96 | 65.91 | 66.78 |  | C | met |
|  |  | extracted core | 64.96 | 65.91 | 66.78 |  | A | met |
| overload_gn | at most 1 us | schematic | 0.5 | 0.5 | 0.5 |  | C | met |
|  |  | extracted core | 0.5 | 0.5 | 0.5 |  | A | met |
| power_gn | at most 9 mW | schematic | 8.626 | 8.626 | 8.626 |  | C | met |
|  |  | extracted core | 8.634 | 8.634 | 8.634 |  | A | met |
| pm_dm_drawn | at least 50 deg | extracted core | 57.47 | 64.68 | 70.77 |  | B | met |

| Corner | IM3, model (dB) | IM3, transistors (dB) | Difference (dB) |
|---|---|---|---|
| tt | 78.87 | 77.92 | 0.95 |
| ss_cold | 71.48 | 69.84 | 1.64 |
| ss_hot | 73.99 | 73.37 | 0.62 |
| ff_cold | 81.67 | 80.35 | 1.32 |
| ff_hot | 83.57 | 81.3 | 2.27 |

Nominal devices on the extracted core at every corner:

| Figure | Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Supply power (mW) | A | 8.04 | 5.923 | 6.729 | 9.056 | 10.66 |
| Output common mode (V) | D | 0.6125 | 0.4783 | 0.4439 | 0.7899 | 0.7481 |
| Stage 3 quiescent current a side (mA) | D | 1.699 | 1.642 | 1.465 | 1.837 | 1.708 |
<!-- end of results -->

## Plots

`make plots` draws the figures below from the run folders of the last sign-off run (build/signoff/tisal/spec/BENCH/CORNER), and each names its netlists in a footnote. The plots shown here come from the sign-off run A (`.ci/run` on a clean clone at commit c249ca9) on the extracted core at the five corners.

![Differential transimpedance](plots/transimpedance.png)

The transimpedance with the target and the bandwidth limit. Its -3 dB point lies above 10 MHz at every corner (row bandwidth).

![Differential input impedance](plots/input_impedance.png)

The input impedance rises with frequency as the loop gain falls and stays below 100 Ohm from 20 to 200 MHz.

![Loop gain](plots/loop_gain.png)

The differential and output common-mode loop gains come from double injection at the core's pins (inp and inn, cmo and cmi), as the loop benches measure their phase margin.

![Input-referred noise](plots/noise.png)

At 1 MHz, where the limit applies, the OTA and the 400 Ohm source give most of the input-referred noise (6.9 and 6.4 pA/rtHz of 9.9 at tt, from the shares that the noise bench prints). At tt the noise rises above 12 pA/rtHz below 250 kHz with flicker noise, and above 25 MHz, where the OTA's voltage noise drives the 20 pF at each input.

![Turn-on](plots/turnon.png)

The differential output of the 1 MHz test tone after a 100 ns supply ramp from 0 V, with the turn-on time (black) and its 5 us limit (red) counted from the end of the ramp.

![Layout of tisal_core](layout.png)

The drawn core, made by `make layout-png` from the GDS of `make layout`. The p half lies left of the axis and the n half is its mirror image. From the top: the input pair (ABAB over BABA), the MIM capacitors, the stage 1 loads with the stage 2 transconductors, the matched resistors with dummy strips, the PMOS row, the output row with the replica fingers, and the devices that have no partner, centred on the vq capacitor.

![IM3 over blocker offset](plots/im3_sweep.png)

The IM3 of two 0.3 mA tones over blocker offset with nb low, from `make sweep` (doc/im3_sweep.md, commit 01a0bcc) at tt and ss_cold. The lines are the Verilog-A model and the points the extracted core. With the product held at 5 MHz, IM3 falls as the blockers move out, because the loop gain at the tones falls and the o2 common mode grows: the extracted core gives 74.8, 78.6 and 60.0 dB at tt for a near tone at 20, 40 and 150 MHz, and 72.3, 70.4 and 53.4 dB at ss_cold. The specification holds IM3 at the 40 and 75 MHz test point only; blockers at 150 MHz and beyond give less than 60 dB at ss_cold. With the near blocker at 100 MHz, moving the product across the passband from 2.5 to 15 MHz changes the model's IM3 by about 2 dB.

With nb high the record holds the same sweep with the product at 1 MHz and a 1 us FFT window. The extracted core gives 79.5, 82.0 and 58.6 dB at tt for a near tone at 20, 40 and 150 MHz, and 71.8, 72.2 and 52.1 dB at ss_cold. The plot shows nb low only.

## Narrow bandwidth setting

With nb high the two-inverter buffer turns on an NMOS switch at each virtual ground, which joins Cx (40 pF, five MIM plates) through Rx (245 Ohm of rppd) to each Cf. The feedback pole moves from 17.7 MHz to about 3.2 MHz, and Rf, so the transimpedance, stays as it is. The switch is 160 um wide and 0.5 um long. At its operating point it is 33 Ohm with 0.21 V of overdrive at ss_cold and at most 38.5 Ohm at any corner (ss_hot), from probes of the switch printed by the ac deck at each corner while it was sized, which the sign-off does not run. With nb low the switch is off, a 270 kOhm rhigh resistor holds the node between Rx and the switch at the input's DC level, and every row of the specification holds with the branch in place (the results above). The figures below come from run A (`signoff run signoff/tisal.toml` on a clean clone at commit c249ca9) on the extracted core, with 18 pF of Cd across the Cin nodes in this setting.

| Row | Limit | Least | tt | Greatest | Worst corner or sample |
|---|---|---|---|---|---|
| zt_narrow, Z_T at 1 MHz | 64 to 68 dBOhm | 64.58 | 65.35 | 65.96 | ff_cold |
| bw_narrow, -3 dB point | 2.5 to 4.5 MHz | 2.757 | 3.195 | 3.807 | ss_hot |
| zin_narrow, 20 to 200 MHz | at most 100 Ohm | 54.99 | 61.66 | 69.09 | ss_hot |
| pm_dm_narrow | at least 50 deg | 59.3 | 67.27 | 74.17 | ff_cold; 58.02 at ff_cold sample 14 of 20 |
| pm_cm_narrow | at least 50 deg | 98.33 | 109 | 116.3 | ff_hot |
| noise_narrow at 1 MHz | at most 12 pA/rtHz | 8.497 | 9.955 | 11.25 | ss_hot |
| psrr_1m_narrow, 20 samples at ss_cold and ff_hot | at least 45 dB | | | | 50.88 at ss_cold sample 15 |
| psrr_48m_narrow, 20 samples at ss_cold and ff_hot | at least 30 dB | | | | 39.22 at ss_cold sample 19 |
| im3_narrow, tones at 40 and 79 MHz, product at 1 MHz | at least 60 dB | 72.23 | 81.59 | 91.88 | ss_cold |
| mode_switch, at tt and ss_cold | at most 5 us | 0.5 | 0.5 | 0.5 | tt and ss_cold |

![Transimpedance in both settings](plots/narrow_band.png)

Above the Rx zero, near 14 MHz, the Cx branch is a resistance across Rf and the transimpedance flattens at about 2 (Rf || Rx), 52 to 54 dBOhm. The narrow setting rejects a blocker at 14 to 20 MHz about 9 dB more than the wide setting, at 40 MHz 5.5 to 7.6 dB more and at 75 MHz 2.1 to 4.3 dB more (the sign-off run at commit e7f1a67, before Cd, ac bench, over the five corners). Rx is the trade between this floor and the loop's margin, since the branch is nearly a resistor at the loop crossover (the design note Differential margin of the narrow setting).

The switch carries most of each blocker. In the im3_narrow runs at commit e7f1a67 its peak current was 0.35 to 0.38 mA and its drain-source voltage 6 to 7 mV at each tone, so its on-resistance hardly moves with the signal, and IM3 is lowest at ss_cold (72.23 dB in run A), where the core's own IM3 is lowest too.

![Output while nb toggles](plots/mode_switch.png)

The bench mode_switch toggles nb through 1 kOhm with 1 ns edges while the 1 MHz tone runs. The amplitude settles within 0.5 dB of its new value within the first period in both directions at tt and ss_cold, so the figure stands at the measure's floor of half a period (0.5 us). The amplitude steps by about 0.5 dB, the difference of Z_T at 1 MHz between the settings.

## Negative-conductance setting

With gn high, tisal_gneg puts a cross-coupled PMOS pair across the two virtual grounds, each drain on one and each gate on the other, with a PMOS tail. The pair presents -gm a side, 4.28 mS at tt, about 0.72 of the conductance that the source (200 Ohm from each input to the midpoint) and Rf put on each virtual ground. This raises the loop gain in band, where the products of in-band signals form (the Mahrof paper, Sections II and III). The pair runs at the input pair's density, 1200 um by 0.78 um a side for its flicker noise. Its tail takes ibg from the bias block, nine tenths constant-gm current and one tenth VGS over R, so that its gm follows 1/R of rppd with no temperature term left, and two NMOS sinks, each half the tail and degenerated by 0.24 V of rppd, return its DC current so that only their mismatch flows through Rf. A 150 Ohm and 15 pF branch at each virtual ground, switched in with gn, gives back above the band the real part that the cell cancels, because the loop crosses over at 200 to 300 MHz and the cell's conductance is flat far beyond that. gn low opens the sources of the cell's mirrors and tail, so the cell draws no current, and every row of the specification holds with it in place (the results above). Cd, the capacitance across the two Cin nodes, is 2 pF in the wide setting and 18 pF with nb high (the design note Loop margins with the negative-conductance cell).

The figures below come from run A (`signoff run signoff/tisal.toml` on a clean clone at commit c249ca9) on the extracted core. The cell, the network and the bias are schematics.

| Row | Limit | Least | tt | Greatest | Worst corner or sample |
|---|---|---|---|---|---|
| gneg_ms, the cell alone at 1 MHz | 3.8 to 5.2 mS a side | 3.824 | 4.278 | 4.876 | ss_hot |
| zt_gn, Z_T at 1 MHz | 64 to 68 dBOhm | 64.96 | 65.91 | 66.78 | ff_cold |
| pm_dm_gn | at least 50 deg | 53.68 | 60.92 | 66.58 | ff_hot; 52.98 at ff_hot sample 3 of 20 |
| pm_cm_gn | at least 50 deg | 67.18 | 82.29 | 94.98 | ff_hot |
| pm_dm_both, nb and gn high | at least 50 deg | 54.97 | 62.63 | 69.04 | ff_cold; 54.46 at ff_cold sample 8 of 20 |
| zin_gn, 20 to 200 MHz | at most 100 Ohm | 61.24 | 63.43 | 68.21 | ss_hot |
| noise_gn at 1 MHz | at most 12 pA/rtHz | 9.028 | 10.51 | 11.89 | ff_hot |
| im3_gn, the specification's two tones | at least 60 dB | 69.4 | 78.67 | 83.36 | ss_cold |
| im3_inband_gain, 6 and 7 MHz tones, product at 5 MHz | at least 6 dB | 5.15 | 6.23 | 7.43 | ss_hot, not met |
| startup_gn, Z_T after the supply ramp | 64 to 68 dBOhm | 64.96 | 65.91 | 66.78 | ff_cold |
| overload_gn, recovery after a 3 mA, 40 MHz burst | at most 1 us | 0.5 | 0.5 | 0.5 | every corner at the measure's floor |
| power_gn at tt | at most 9 mW | | 8.634 | | tt |

The noise with gn high is mostly the source's and the cell's. The OTA's share falls, because the loop gain rises, and the cell's pair and sinks take its place. Shares of the noise bench in run A, in pA/rtHz at 1 MHz:

| Term | tt | ss_hot | ff_hot |
|---|---|---|---|
| 400 Ohm source | 6.44 | 7.03 | 7.03 |
| two Rf | 2.90 | 3.01 | 3.32 |
| OTA | 2.05 | 2.92 | 1.60 |
| cell pair | 7.12 | 7.39 | 8.41 |
| cell sinks with their degeneration | 2.37 | 2.45 | 2.73 |
| total | 10.51 | 11.30 | 11.89 |

ff_hot binds, not ss_hot, because the constant-gm current gives the cell its highest conductance at the bcs corners (the design note Noise with gn high at the fast hot corner). With gn low the cell's share is below 0.3 pA/rtHz.

The in-band IM3 with two 0.1 mA tones at 6 and 7 MHz and the product at 5 MHz, gn low and then high in one run of the inband bench (run A):

| Corner | gn low | gn high | Gain |
|---|---|---|---|
| tt | 86.18 dB | 92.41 dB | 6.23 dB |
| ss_cold | 81.95 dB | 87.31 dB | 5.35 dB |
| ss_hot | 81.52 dB | 86.67 dB | 5.15 dB |
| ff_cold | 88.11 dB | 95.47 dB | 7.35 dB |
| ff_hot | 88.23 dB | 95.65 dB | 7.43 dB |

The gain misses its 6 dB row at ss_cold and ss_hot, and the row stands in signoff/pending. The product comes from stage 3 and follows the network's noise gain at 5 MHz, 1 + Zf Y, where Y is the admittance at each virtual ground. The cell cancels most of Y's conductance but none of its susceptance (Cin, Cd and the roll-off branch), and at the slow corners it cancels less, because its conductance follows 1/R of rppd while most of what it cancels is the source's (the design note Source of the in-band product, with the attempts made).

### Rule of use

gn may be high only while the mixer drives the inputs. The cell is held below the total conductance at each virtual ground, 1/(200 Ohm) + 1/Rf, which is 5.91 mS at the wcs corners and 6.11 mS at the bcs corners. At the fast corners the cell reaches 4.88 mS (ff_cold), 1.23 mS below the total. With the mixer idle and its source open, only 1/Rf, 1.11 mS at the bcs corners, is left against the cell, so the virtual grounds have a net negative conductance while the output stage is clipped, and the clipped state may hold (the latch of the Mahrof paper, Section III). With the source in place, the overload row shows no latch: the output clips during the burst and its 1 MHz tone is back within 0.5 dB in the first period after it at every corner. The same deck with the source replaced by 1 GOhm, run outside the sign-off on a copy of commit 47cc2b2 at tt, ff_cold and ff_hot, recovered in the first period too (Z_T 66.01, 65.03 and 65.20 dBOhm after the burst), so the pair did not hold the clipped state there. No row holds the source-open case, and the small-signal margin there is negative, so the rule stands.

The cell's turn-on disturbs the bias block: ibn falls by about 43 mV and vcm by about 19 mV at tt, and the in-band product takes about 5 us after gn rises to come within 0.1 dB of its final value. The mode change of gn is not timed by a row.

## Model

model/tisal_ota.va is a Verilog-A model of one OTA stage, compiled by OpenVAF (`make model`) and used three times. Each stage works on the half-differential and common-mode deviations of its input and output from the operating point. Its output current is a transconductance with second- and third-order terms into its own output admittance: the differential current carries the odd terms of input and output up to the fifth order and the common-mode by differential-mode products, and the common-mode current carries the even terms and their charge. Every admittance (forward, output and input, differential and common mode) is a vector fit with three second-order sections. The even terms matter because most of the product comes from the second stage's square on the o2 common mode, which the third stage multiplies with the differential swing.

The model bench (`python3 -m model.bench`, bench model of the sign-off) fits the model at every corner. It finds the transistor TIA's operating point on the extracted core, simulates each stage netlist alone at that point and loaded by the stages after it, fits the admittances and the polynomial surfaces over 1.5 times the swings of the two-tone test, and checks the compiled stages against those block simulations (fit_error_pct). It then runs the two-tone test on the model with the schematic feedback network, the 400 Ohm source and the next-stage load, and on the transistors with the extracted core. The row model_im3 holds their difference within 3 dB at the five corners, and the row im3_model holds the model's own IM3 to the 60 dB limit, so that a circuit fault shows in the model too. The figures are in the results section (source model). Over the six crossings of doc/crossings.md the difference is at most 0.57 dB.

The agreement is best at the test point. Over blocker offset (doc/im3_sweep.md) the model reads up to 4.5 dB higher than the extracted core at 20 and 150 MHz. The extracted core is not exactly symmetric, which a symmetric model cannot carry, and the model's even-order terms come from static and low-frequency fits.

## Planted faults

Each planted fault is a patch that the sign-off applies to a copy of the project, rebuilding what it touches, and it must fail the row named here.

| Fault | Slip | Row it fails |
|---|---|---|
| stage1_rc_short | Rc of stage 1 shorted in the netlist | pm_dm |
| stage3_replica_mirror_half | the 4x output of the stage 3 replica mirror drawn at half width, so the class AB quiescent current falls | zin (it fails im3 and iq3 too, at a higher cost to rerun) |
| stage3_replica_mirror_half_model | the same slip, with the model fitted to the patched stage 3 | im3_model |
| crossquad_drain | one diagonal unit of the input cross-quad wired to the wrong drain in the layout script | lvs (signoff/tisal_core.toml) |
| inp_route_narrow | the input routes drawn as before they were held to a budget, about 94 Ohm from pin to gates | pm_dm |
| rx_short | Rx left out of the narrow branch, so the switch alone is in series with Cx | pm_dm_narrow |
| gneg_sink_full_tail | each sink of the gn cell sized for the whole tail current instead of half of it, so the sinks pull the virtual grounds down through Rf | gneg_ms (3.316 mS at ss_hot in run A, where the sinks enter triode) |

The crossed PMOS mirrors of stage 3 at half width were tried as the stage 3 slip first. They lower IM3 by 3.6 to 5.4 dB, to 67.5 dB at ss_cold on the extracted core, and fail no row, so the replica mirror took their place.

## Not checked or not met

Every row of both sign-off configurations is met but one: im3_inband_gain, the gn setting's in-band IM3 gain, misses its 6 dB at ss_cold (5.35 dB) and ss_hot (5.15 dB) and stands in the pending list (signoff/pending) with its reason, so run A ends SIGNOFF OPEN. The pending list also holds what is not built yet: the layouts of the feedback network, the bias and the gn cell, and the macro. The following are not checked by the sign-off:

- IM3 is held at the 40 and 75 MHz test point only. Over blocker offset it is a record (doc/im3_sweep.md), and at ss_cold it falls below 60 dB for blockers at 150 MHz and beyond. With nb high a blocker at 150 MHz gives less than 60 dB at tt too.
- The 70 dB IM3 stretch goal is printed and gates nothing. The extracted core is below it at ss_cold (69.84 dB in run A), and so is the worst of 20 mismatch samples there.
- Supply rejection is judged on 20 mismatch samples. At nominal devices the schematic is exactly symmetric and its rejection carries no meaning.
- Noise is computed by .noise at 1 MHz, because the devices are silent in ngspice's transient analysis.
- The extraction is capacitance only (Magic), with no resistance or inductance of the wiring. The benches of signoff/tisal.toml simulate Magic's netlist with the fingers of each transistor merged, and signoff/tisal_core.toml Magic's own netlist; at tt the two give the same figures on every bench (doc/merged_netlist.md).

The crossings record (doc/crossings.md, `make crossings` at commit 2dcc1f3) runs every bench once at nominal devices at six crossings of process, supply, temperature and passives beyond the five corners, on the extracted core, the model bench included. Every row held at the five corners is met at every crossing. The closest is the stage 3 quiescent current at fast transistors with wcs passives, 1.08 V and 85 C: 1.244 mA a side at nominal devices against the 1.2 mA floor that the row iq3 holds over mismatch at the five corners.

Power is held to 9 mW at tt alone, because the specification states it at typical. At 1.32 V it is higher: both fast corners exceed 9 mW (the table of nominal figures above), and the crossings record gives 11.73 mW with ss transistors and bcs passives at 1.32 V and 85 C. With gn high the overload deck reads 8.63 mW at tt, 9.69 mW at ff_cold and 11.58 mW at ff_hot (run outside the sign-off on a copy of commit 47cc2b2, with the source replaced by 1 GOhm, which changes the supply current by less than 0.1 %).

The IP has no logic, so the specification's logic items do not apply: the self-checking bench around the model, the reset test, the OpenROAD flow, the slack rows and a planted fault in logic.
