# vcm replica and CMFB pair density

vcm is made as vdd minus the source-gate voltage of a replica of the input device, minus the tail allowance across xra. The stage 1 tail receives exactly that allowance only while the replica runs at the input pair's current density. The CMFB pair sits one of its own source-gate voltages above vcm, so its tail receives the allowance plus the amount by which the pair's source-gate voltage falls short of the replica's.

## Failure

Both devices had been sized for the earlier input pair. After the pair grew to four units of 900 um by 0.3 um on the same 1.6 mA tail, the replica (15 um, 10 uA) ran at 1.37 to 1.54 times the pair's density over the five corners, and the CMFB pair (120 um a side, 40 uA) at about 0.79 times it, not at the half that the block table states. The replica's source-gate voltage was 15 to 23 mV above the pair's, so vcm sat that much below what the allowance intends, and the netlist comments ("same density", "half its density") no longer held.

## Cause

The pair's density fell from about 0.67 uA/um to 0.47 uA/um at tt when it grew for its flicker noise, and neither the replica nor the CMFB pair followed.

## Fix

The replica is 21.75 um by 0.3 um in three fingers of 7.25 um, at the pair's 0.47 uA/um at tt. Its source-gate voltage now stays within 2 mV of the pair's at the five corners, and vcm rises by 13 to 22 mV. The CMFB pair is 180 um by 0.3 um a side in 36 fingers of 5 um, half the pair's density again. Its source-gate voltage sits 22 to 38 mV below the replica's, so the CMFB tail keeps the room it had. The figures below come from the idle operating point on the schematic.

| Corner | vsg replica - vsg pair, before | after | vcm before | vcm after |
|---|---|---|---|---|
| tt | 18.7 mV | 1.4 mV | 0.595 V | 0.613 V |
| ss_cold | 14.9 mV | 2.1 mV | 0.469 V | 0.482 V |
| ss_hot | 21.5 mV | 1.3 mV | 0.427 V | 0.447 V |
| ff_cold | 15.3 mV | 1.4 mV | 0.772 V | 0.787 V |
| ff_hot | 22.7 mV | 1.1 mV | 0.722 V | 0.744 V |

The stage 1 tail gives up what vcm gains. It keeps 40 mV above its saturation voltage at ss_cold and 42 mV at ff_cold (53 and 55 mV before), and the CMFB tail keeps 61 mV at ss_cold. Every transistor held to saturation keeps 30 mV or more at the five corners (doc/operating_points.md). The wider CMFB pair loads the sense node more, which lowers the output common-mode loop's crossover by 8 to 14 % and adds 3.7 deg at ff_hot on the extracted core. That loop still crosses at least eleven times above the stage 2 common-mode loop. The drawn core grows from 541.9 um to 550.1 um wide and still passes DRC and LVS.

Figures before (commit 64567b2) and after (commit 443421b), worst of 20 samples where the row has them:

| Row | Corner | Before | After |
|---|---|---|---|
| pm_cm | tt | 82.93 deg | 88.97 deg |
| pm_cm | ss_cold | 96.16 deg | 101.46 deg |
| pm_cm | ss_hot | 82.09 deg | 85.57 deg |
| pm_cm | ff_cold | 79.81 deg | 89.20 deg |
| pm_cm | ff_hot | 67.18 deg | 72.48 deg |
| pm_cm, extracted core | ff_hot | 56.79 deg | 60.47 deg |
| psrr_1m | ss_cold | 55.73 dB | 55.65 dB |
| psrr_48m | ss_cold | 35.99 dB | 36.00 dB |
| psrr_1m | ff_hot | 60.04 dB | 59.91 dB |
| psrr_48m | ff_hot | 40.79 dB | 40.67 dB |
| im3 | ss_cold | 72.25 dB | 72.22 dB |
| im3_mismatch | ss_cold | 69.11 dB | 69.08 dB |
| startup | ss_cold | 66.59 dBOhm | 66.59 dBOhm |
| turnon, turnon_mismatch | ss_cold | 2.29 us, 2.30 us | 2.29 us, 2.30 us |
| noise | ss_hot | 11.16 pA/rtHz | 11.15 pA/rtHz |
| iq3 | ss_cold | 1.484 mA | 1.502 mA |
| function_tt, power | tt | 65.85 dBOhm, 8.03 mW | 65.86 dBOhm, 8.08 mW |
| im3, extracted core | ss_cold | 71.10 dB | 70.99 dB |
| psrr_1m, psrr_48m, extracted core, nominal devices | ss_cold | 76.02 dB, 65.13 dB | 76.00 dB, 64.00 dB |
| psrr_1m, psrr_48m, extracted core, nominal devices | ff_hot | 77.67 dB, 58.75 dB | 77.63 dB, 59.96 dB |
| psrr_1m, psrr_48m, extracted core | ss_cold | 60.01 dB, 40.84 dB | 57.11 dB, 42.29 dB |
| psrr_1m, psrr_48m, extracted core | ff_hot | 65.58 dB, 45.32 dB | 60.43 dB, 41.62 dB |

On the schematic the worst supply rejection over 20 samples moved by at most 0.13 dB. On the extracted core the nominal figures held within 1.3 dB and the spread over the samples stayed about the same (a standard deviation of 4.4 to 7.1 dB), but the worst sample moved by up to 5.1 dB, to 57.1 dB at 1 MHz (ss_cold) and 41.6 dB at 48 MHz (ff_hot). The move is put down to the draws, not to the circuit. Magic writes each finger as a device of its own and orders them anew when the layout changes: with the 24 added fingers, only 180 of the 1,115 earlier device lines keep their place in the extracted netlist. ngspice draws the mismatch of each instance in netlist order, so nearly every finger takes a different sample, and single samples do not compare across the change.

After the change the extracted core also gives pm_dm 62.47 deg at worst (ff_cold, nominal devices), im3_mismatch 67.83 dB on the worst of 20 samples at ss_cold (68.25 dB in the sign-off run at 0abcd97), iq3 1.362 mA on the worst of 20 samples at ss_hot, turnon_mismatch 2.68 us at ss_cold, and from the model bench model_im3 1.54 dB (ff_hot) and im3_model 71.38 dB (ss_cold), all at commit 74473eb (the sizes of 443421b).

Runs: `signoff sim signoff/tisal.toml BENCH --corner C --schematic` (schematic unless marked), `signoff sim signoff/tisal.toml BENCH --corner C` after `make layout` and `signoff extract signoff/tisal.toml tisal_core` (extracted core), `signoff run signoff/tisal_core.toml --only drc,lvs`, and `make oprecord`.
