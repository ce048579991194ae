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

The TIA inverts: a current into inp and out of inn drives V(outp, outn) negative. The input and output common modes are set inside the IP, so no bias or reference pin is needed. The virtual grounds sit at vcm as well, because Cin blocks DC and the source has no common-mode path. vcm is made from a replica of the input device and follows supply, process and temperature, so the next stage must accept the output common-mode range given below.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 85 C |
| Source | mixer current between inp and inn, 400 Ohm differential in parallel, no common-mode path |
| Load | 2 pF from each output to vss and 10 kOhm across the outputs (the input of a following active-RC filter) |
| Largest input | two tones of 0.3 mA peak each (the IM3 condition) |

Every figure in this datasheet holds at the five corners below, where the passives follow the transistors' extreme.

| Corner | Transistors | vdd | Temperature | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 85 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |
| ff_hot | fast | 1.32 V | 85 C | bcs |

The transimpedance is V(outp, outn) over the source current, so current lost into the 400 Ohm counts against it. Input-referred noise is the differential output noise over the transimpedance, with every device of the bench noisy, the 400 Ohm included. The IM3 figure is 20 log10(0.3 mA / I_im3), where I_im3 is the output product divided by the transimpedance at its frequency. Supply rejection is the vdd ripple over the differential output.

## Results

Every row of the sign-off configuration is listed, the locked rows of the specification first and the project's own after them. Least, typical and greatest are taken over the five corners at nominal devices, and the typical figure is the one at tt. Rows held over mismatch give their worst fixed-seed sample beside that nominal spread. Where a row is judged on mismatch samples alone, its nominal spread comes from a separate run at nominal devices of the same bench. Each line names its source (schematic netlists, the extracted core or the model) and the run that gave it. The commit of a sign-off run is the newest commit whose files match every input hash recorded in its report.json. The status is judged on that source's own figures against the limit. A stretch row gates nothing.

<!-- results: generated by make datasheet (design/results.py) -->
<!-- end of results -->

## Plots

`make plots` draws the figures below from the run folders of the last sign-off run (build/signoff/tisal/spec/BENCH/CORNER), and each names its netlists in a footnote.

![Differential transimpedance](plots/transimpedance.png)

The transimpedance with the target and the bandwidth limit. Its -3 dB point lies above 10 MHz at every corner (row bandwidth).

![Differential input impedance](plots/input_impedance.png)

The input impedance rises with frequency as the loop gain falls and stays below 100 Ohm from 20 to 200 MHz.

![Loop gain](plots/loop_gain.png)

The differential and output common-mode loop gains come from double injection at the core's pins (inp and inn, cmo and cmi), as the loop benches measure their phase margin.

![Input-referred noise](plots/noise.png)

The input-referred noise current is set by the 400 Ohm source and the input pair near 1 MHz, where the limit applies, and by the pair's flicker noise below 100 kHz.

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

The crossings record (Crossings, doc/crossings.md) runs every bench once at nominal devices at six crossings of process, supply, temperature and passives beyond the five corners, on the extracted core. Every row held at the five corners is met at every crossing that gave a figure. At ss transistors with bcs passives, 1.08 V and -40 C, ngspice found no DC operating point of the extracted core for the output common-mode loop bench, so that margin is not known there. The same record shows the power above 9 mW at 1.32 V and 85 C (ss transistors with bcs passives, and tt), which the specification does not hold, since it states power at the typical corner alone.

The IP has no logic, so the specification's logic items do not apply: the self-checking bench around the model, the reset test, the OpenROAD flow, the slack rows and a planted fault in logic.
