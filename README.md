# Tisal

Tisal is a fully differential baseband transimpedance amplifier for the receive path of a wireless microcontroller, on IHP SG13G2. It takes the current of a passive mixer into two virtual grounds and delivers 66 dBOhm (2 kOhm differential) with more than 10 MHz of bandwidth. The OTA has three stages and no Miller capacitor. Its loop is kept stable by zeros: Rf with Cf and Rin with Cin in the feedback network, Rc with Cc at the first-stage output, and the Rz Cz doublet of the second stage. A class AB output stage takes its quiescent current from a replica, a continuous-time CMFB holds the output common mode, and a constant-gm beta multiplier with a start-up branch biases every block. Nothing is trimmed.

```
                 Rf || Cf (1 kOhm, 9 pF)
           +-----/\/\/\-------------+
           |                        |
  inp >----+----->| inp     outp |--+----> outp
           |      |              |
          Rin     |  tisal_core  |    stage 1: PMOS pair, degenerated loads, Rc Cc
          40 Ohm  |              |    stage 2: NMOS gm, AC-coupled PMOS loads, Rz Cz,
           |      |  OTA + CMFB  |             o2 common mode held at vq
          Cin     |              |    stage 3: class AB, crossed mirror, replica vq
          20 pF   | inn     outn |--------> outn
           |      | vcm ibn  ibp |
          vss            |
                    tisal_bias   (beta multiplier, VGS/R reference, vcm)

  inn and outn carry the same network as inp and outp.
```

## Results

Every locked row is measured by its own bench at five corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, wcs passives) and ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs passives). The figures below come from the schematic netlists with estimated wire loads (the core is not drawn yet), from `signoff run signoff/tisal.toml` at commit f454574 (`.ci/run` in a clean clone).

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| function_tt | 64 to 68 dBOhm | 65.85 | 65.85 | tt | met |
| function | 64 to 68 dBOhm | 65.85 | 64.92 | ff_cold | met |
| zt_1mhz | 64 to 68 dBOhm | 65.85 | 64.92 | ff_cold | met |
| bandwidth | at least 10 MHz | 17.94 | 14.65 | ss_hot | met |
| zin | at most 100 Ohm | 46.92 | 53.28 | ff_hot | met |
| pm_dm | at least 50 deg | 69.16 | 62.82 | ff_cold | met |
| pm_cm | at least 50 deg | 83.15 | 75.2 | ff_cold | met |
| startup | 64 to 68 dBOhm | 65.85 | 64.92 | ff_cold | met |
| noise | at most 12 pA/rtHz | 10.58 | 11.97 | ss_hot | met |
| psrr_1m | at least 45 dB | 57.99 | 52.94 | ss_hot sample 19 | met |
| psrr_48m | at least 30 dB | 45.21 | 41.05 | ff_hot sample 2 | met |
| im3 | at least 60 dB | 83.09 | 76.7 | ss_cold | met |
| im3_stretch | at least 70 dB | 83.09 | 76.7 | ss_cold | met (stretch) |
| power | at most 9 mW | 7.873 | 7.873 | tt | met |
| model_im3 | at most 3 dB | | | | not measured, no bench yet |
| iq3 | at least 1.2 mA | 1.439 | 1.255 | ss_hot sample 1 | met |
| im3_mismatch | at least 60 dB | not run at tt | 73.2 | ss_cold sample 1 | met |

The psrr rows, iq3 and im3_mismatch are the worst of 20 fixed-seed mismatch samples at each corner, and iq3 and im3_mismatch are the project's own rows. The noise row is met with little room at ss_hot (11.97 pA/rtHz against 12), where the input pair's 1/f and thermal noise make up most of the OTA's share. The stage 3 quiescent current is 1.79 mA a side at tt, and the stage 1 tail 1.6 mA.

The model row (model_im3) has no bench yet. What is not built or not met is listed in `signoff/pending`, which CI prints.

## Set-up

The machine must have ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
python3 -m pip install pytest numpy
make test
```

`make` runs every bench once at tt and prints its figures, `make test` runs the measurement tests and the whole sign-off, as `.ci/run` does, and `make sizing` sweeps the gm/ID tables and prints every block's sizes.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | virtual grounds, mixer current in at inp and out at inn |
| outp, outn | output | differential output, common mode at vcm |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Conventions

The mixer is a current source in parallel with 400 Ohm between inp and inn, with no common-mode path. The transimpedance is V(outp, outn) over the source current, so current lost into the 400 Ohm counts against it. The input impedance is seen through 0 V sense sources that carry only the current entering the TIA. Input-referred noise is the differential output noise over the transimpedance, with every device of the bench noisy, the 400 Ohm included. Supply rejection is the vdd ripple over the differential output. The IM3 figure is 20 log10(0.3 mA / I_im3), where I_im3 is the 5 MHz output product divided by the transimpedance at 5 MHz from an AC analysis in the same deck.

The next stage loads each output with 2 pF to vss, and the outputs with 10 kOhm differential (the input resistor of a following active-RC filter and its wiring). Every bench carries this load.

## Blocks

| Block | File | Contents |
|---|---|---|
| tisal | circuits/tisal.sp | top level, included by the benches, built from tisal_open, which brings out the loop breaks for the loop and im3 benches |
| tisal_feedback | circuits/tisal_feedback.sp | Rf, Cf, Rin and Cin per side |
| tisal_core | circuits/tisal_core.sp | the three stages, the CMFB and the bias mirrors; cmo and cmi are joined in tisal |
| tisal_stage1 | circuits/tisal_stage1.sp | PMOS pair (1200 um / 0.3 um a side) with its NWell on the common source, degenerated NMOS loads, resistive local common mode, Rc Cc zero |
| tisal_stage2 | circuits/tisal_stage2.sp | NMOS transconductors, AC-coupled PMOS loads, Rz Cz doublet, a differential load resistor and a common-mode loop to vq |
| tisal_stage3 | circuits/tisal_stage3.sp | class AB output, NMOS driven directly, PMOS through a crossed mirror, quiescent current from a replica that makes vq |
| tisal_cmfb | circuits/tisal_cmfb.sp | rppd sense pair with bypass caps, PMOS-input amplifier driving the PMOS side of stage 3 |
| tisal_bias | circuits/tisal_bias.sp | cascoded beta multiplier with rppd and start-up, VGS over R reference for the stage 3 replica, vcm generator |

Sizes come from gm/ID tables swept in ngspice (`design/gmid_sweep.sp`, `design/gmid.py`) and the sizing scripts in `design/sizing/`. The loop zeros were set by sweeps of the closed loop, as the notes in `doc/notes/` record. Design failures met on the way and their fixes are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.

## Benches

| Bench | Figures | Analysis |
|---|---|---|
| ac | zt_dbohm, bw_mhz | .ac, 100 kHz to 1 GHz |
| zin | zin_max_ohm | .ac, 20 to 200 MHz, 0 V sense sources |
| loop_dm, loop_cm | pm_deg, ugf_mhz | .ac, broken at the core's inp and inn pins (DM) and between cmo and cmi (CM) by double injection |
| noise | in_pa and the shares of the OTA, network, source and bias | .noise at 1 MHz |
| psrr | psrr_1m_db, psrr_48m_db | .ac with ripple on vdd, 20 mismatch samples |
| im3 | im3_dbc, output swing, stage 3 peak current | .ac at 5 MHz, then .tran from 280 to 700 ns, FFT over two periods of 5 MHz |
| tran | zt_dbohm, power_mw, stage 3 quiescent current | .tran, 1 MHz tone of 0.1 mA peak |
| startup | zt_dbohm | .tran from 0 V with uic, vdd ramped in 10 us, measured 20 to 22 us |
| quiescent | iq3_ma | short .tran, stage 3 quiescent current, 20 mismatch samples |

The FFT, phase-margin, intercept and noise-share code that the benches call is in `measure/`, with its tests in `tests/`.
