# Tisal baseband transimpedance amplifier

Tisal is a fully differential transimpedance amplifier (TIA) for the baseband of a receiver with a current-mode passive mixer, on IHP SG13G2. The mixer current enters two virtual grounds, inp and inn, and leaves as a differential voltage at outp and outn with a transimpedance of 66 dBOhm (2 kOhm differential) and a bandwidth of at least 10 MHz. Each virtual ground is held to vss by 20 pF in series with 40 Ohm, so blockers far from the band see a low input impedance.

The amplifier is a three-stage OTA with no Miller capacitor. Its loop is kept stable by zeros: Rf with Cf and Rin with Cin in the feedback network, Rc with Cc at the first-stage output, and the Rz Cz doublet in the loads of the second stage. The first stage is a PMOS pair with degenerated NMOS loads. The second stage is a wideband NMOS transconductor stage with AC-coupled PMOS loads, and a slow common-mode loop of its own holds its output level at vq. The output stage is class AB, with the NMOS devices driven directly and the PMOS devices through a crossed mirror, and its quiescent current is set by a replica of the NMOS output finger whose gate voltage is vq. A continuous-time common-mode feedback amplifier (CMFB) holds the output common mode at vcm. A cascoded beta multiplier with a start-up branch biases every block, and a VGS over R reference feeds the output-stage replica. Nothing is trimmed and the IP has no logic.

## Block diagram

```
                Rf 1 kOhm || Cf 9 pF
          +--------/\/\/\--------------+
          |                            |
 inp >----+------->| inp        outp |-+------> outp
          |        |                 |
         Rin       |   tisal_core    |
         40 Ohm    |                 |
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

 inn and outn carry the same network as inp and outp.
```

The core (tisal_core) is drawn. The feedback network (tisal_feedback) and the bias (tisal_bias) are schematics at the top level (tisal), joined to the core through estimated route capacitances of 60 fF on each signal net and 100 fF on vcm, ibn and ibp.

## Ports

The top level is tisal in circuits/tisal.sp.

| Pin | Direction | Function |
|---|---|---|
| inp | input | virtual ground, mixer current in |
| inn | input | virtual ground, mixer current out |
| outp | output | differential output, positive side, common mode at vcm |
| outn | output | differential output, negative side |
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

<!-- results: generated by make datasheet (design/results.py) -->
| Run | Command | Commit | Netlists |
|---|---|---|---|
| A | `signoff run signoff/tisal.toml` | 26517a6 | extracted core, feedback network and bias as schematics |
| B | `signoff run signoff/tisal_core.toml` | 26517a6 | extracted core, feedback network and bias as schematics |
| C | `signoff sim signoff/tisal.toml BENCH --schematic` | 56024de | schematics |
| D | `signoff sim signoff/tisal.toml psrr quiescent --samples 0` | 56024de | extracted core, feedback network and bias as schematics |
| E | `signoff sim signoff/tisal.toml psrr quiescent --samples 0 --schematic` | 56024de | schematics |

| Row | Limit | Source | Least | Typical | Greatest | Worst sample | Run | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | 64 to 68 dBOhm | schematic | 65.85 | 65.85 | 65.85 |  | C | met |
|  |  | extracted core | 65.85 | 65.85 | 65.85 |  | A | met |
| function | 64 to 68 dBOhm | schematic | 64.93 | 65.85 | 66.69 |  | C | met |
|  |  | extracted core | 64.93 | 65.85 | 66.69 |  | A | met |
| zt_1mhz | 64 to 68 dBOhm | schematic | 64.93 | 65.85 | 66.69 |  | C | met |
|  |  | extracted core | 64.93 | 65.86 | 66.69 |  | A | met |
| bandwidth | at least 10 MHz | schematic | 14.61 | 17.89 | 22.33 |  | C | met |
|  |  | extracted core | 14.65 | 17.94 | 22.39 |  | A | met |
| zin | at most 100 Ohm | schematic | 49.36 | 55.16 | 61.36 |  | C | met |
|  |  | extracted core | 56.87 | 63.15 | 69.37 |  | A | met |
| pm_dm | at least 50 deg | schematic | 66.44 | 73.83 | 79.72 |  | C | met |
|  |  | extracted core | 62.4 | 68.9 | 74.15 |  | A | met |
| pm_cm | at least 50 deg | schematic | 67.18 | 82.93 | 96.16 |  | C | met |
|  |  | extracted core | 56.79 | 72.06 | 84.11 |  | A | met |
| startup | 64 to 68 dBOhm | schematic | 64.93 | 65.85 | 66.69 |  | C | met |
|  |  | extracted core | 64.93 | 65.85 | 66.69 |  | A | met |
| noise | at most 12 pA/rtHz | schematic | 8.448 | 9.885 | 11.16 |  | C | met |
|  |  | extracted core | 8.448 | 9.885 | 11.16 |  | A | met |
| psrr_1m | at least 45 dB | schematic | 237.4 | 259.4 | 279.1 | 55.61 (ss_hot sample 3) | E, C | met |
|  |  | extracted core | 76.01 | 76.85 | 77.73 | 60.01 (ss_cold sample 5) | D, A | met |
| psrr_48m | at least 30 dB | schematic | 219.8 | 229.4 | 237 | 35.99 (ss_cold sample 7) | E, C | met |
|  |  | extracted core | 58.75 | 63.48 | 65.13 | 40.84 (ss_cold sample 17) | D, A | met |
| im3 | at least 60 dB | schematic | 72.25 | 79.68 | 83.95 |  | C | met |
|  |  | extracted core | 71.1 | 79.06 | 82.64 |  | A | met |
| im3_stretch | at least 70 dB (stretch) | schematic | 72.25 | 79.68 | 83.95 |  | C | met (stretch) |
|  |  | extracted core | 71.1 | 79.06 | 82.64 |  | A | met (stretch) |
| power | at most 9 mW | schematic | 8.03 | 8.03 | 8.03 |  | C | met |
|  |  | extracted core | 8.039 | 8.039 | 8.039 |  | A | met |
| model_im3 | at most 3 dB | | | | | | | pending |
| iq3 | at least 1.2 mA | schematic | 1.448 | 1.693 | 1.838 | 1.326 (ss_hot sample 14) | E, C | met |
|  |  | extracted core | 1.45 | 1.697 | 1.847 | 1.305 (ss_hot sample 4) | D, A | met |
| im3_mismatch | at least 60 dB | schematic | 72.25 | 79.68 | 83.95 | 69.11 (ss_cold sample 15) | C | met |
|  |  | extracted core | 71.1 | 79.06 | 82.64 | 68.25 (ss_cold sample 19) | A | met |
| pm_s2cm | at least 50 deg | schematic | 69.97 | 73.42 | 76.34 |  | C | met |
|  |  | extracted core | 62.76 | 66.68 | 70.13 |  | A | met |
| turnon | at most 5 us | schematic | 1.05 | 1.3 | 2.29 |  | C | met |
|  |  | extracted core | 1.12 | 1.51 | 2.29 |  | A | met |
| turnon_mismatch | at most 5 us | schematic | 1.05 | 1.3 | 2.29 | 2.3 (ss_cold sample 15) | C | met |
|  |  | extracted core | 1.12 | 1.51 | 2.29 | 2.75 (ss_cold sample 12) | A | met |
| pm_dm_mismatch | at least 50 deg | schematic | 66.44 | 73.83 | 79.72 | 64.78 (ff_cold sample 13) | C | met |
|  |  | extracted core | 62.4 | 68.9 | 74.15 | 62.12 (ff_hot sample 4) | A | met |
| pm_dm_drawn | at least 50 deg | extracted core | 62.4 | 68.9 | 74.15 |  | B | met |

The model bench has not run, so no row has a model line yet.

Nominal devices on the extracted core at every corner:

| Figure | Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Supply power (mW) | A | 8.039 | 5.936 | 6.699 | 9.094 | 10.64 |
| Output common mode (V) | D | 0.596 | 0.4657 | 0.4234 | 0.7765 | 0.727 |
| Stage 3 quiescent current a side (mA) | D | 1.697 | 1.647 | 1.45 | 1.847 | 1.702 |
<!-- end of results -->

## Plots

`make plots` draws the figures below from the run folders of the last sign-off run (build/signoff/tisal/spec/BENCH/CORNER), and each names its netlists in a footnote. The plots shown here come from `signoff sim signoff/tisal.toml BENCH --corner CORNER --samples 0` on the extracted core at the five corners, at commit 56024de, because the last sign-off run predates the curve files that the ac, zin and noise benches write. Their printed figures equal those of run A.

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

The drawn core, made by `make layout-png` from the GDS of `make layout`.

The IM3 of two 0.3 mA tones over blocker offset (doc/plots/im3_sweep.png) is drawn by `make plots` from the record of `make sweep` (doc/im3_sweep.csv), as model curves with transistor points. That record has not been made yet.

## Model

A Verilog-A model of the OTA describes each stage by its transconductance, its third-order coefficient and its output impedance, all fitted from block simulations of the stage netlists at the same corner. It carries the schematic feedback network, and it sweeps IM3 over blocker offsets where transistor runs would be too long. Its IM3 at the test point (tones at 40 and 75 MHz, product at 5 MHz) is held within 3 dB of the transistors by the row model_im3. The model bench has not run yet, so the results section has no model line and the row is pending.

## Not checked or not met

The following items stand open in the project's pending list (signoff/pending), so a sign-off run ends open and no release is cut while they stand:

| Item | State |
|---|---|
| model_im3 | the Verilog-A model and its bench (model) are not built, so the model's IM3 is not compared with the transistors |
| model | the model bench (block simulations of the three stages, fitted coefficients, the model TIA and its IM3 sweep over blocker offsets) is not built |
| fault_stage3_mirror | the planted fault with the stage 3 PMOS mirror at half width, which must fail im3 and move the model's IM3, is not written |
| crossing_loop_cm_ss_bcs_cold | the output common-mode margin at ss transistors with bcs passives, 1.08 V and -40 C has no figure |

The crossings record (Crossings, doc/crossings.md, `make crossings` at commit 9a9fc60) runs every bench once at nominal devices at six crossings of process, supply, temperature and passives beyond the five corners, on the extracted core. Every row held at the five corners is met at every crossing that gave a figure. At ss transistors with bcs passives, 1.08 V and -40 C, ngspice found no DC operating point of the extracted core for the output common-mode loop bench, so that margin is not known there.

Power is held to 9 mW at tt alone, because the specification states it at typical. At 1.32 V it is higher: both fast corners exceed 9 mW (the table of nominal figures above), and the crossings record gives 11.65 mW with ss transistors and bcs passives at 1.32 V and 85 C.

The IP has no logic, so the specification's logic items do not apply: the self-checking bench around the model, the reset test, the OpenROAD flow, the slack rows and a planted fault in logic.
