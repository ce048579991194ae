# Model IM3 against the transistors

The model must give the IM3 of the two-tone test (0.3 mA tones at 40 and 75 MHz, product at 5 MHz) within 3 dB of the transistors with the extracted core, at the five corners. Four versions were tried. The first three missed.

## First version: differential stages only

Each stage was a transconductance with third- and fifth-order terms into its output admittance, as in the stage-by-stage model of the Pini paper (Section IV and the Appendix). The admittances were sums of three real poles, fitted to AC block simulations, and the polynomial terms came from static sweeps of each stage with its output held.

At tt the model gave 83.08 dB against 79.06 dB for the transistors, 4.02 dB apart. The linear part agreed: Z_T at 5 MHz was 1891.9 Ohm in both, and the tones at the output agreed within 2 %.

## Cause: the o2 common mode

A run of the schematic TIA with a 20 mS common-mode-only load on o2 (a current source driven by the o2 common mode less its own slow average, so the operating point stays put) gave 87.49 dB against 79.68 dB without it. Most of the product therefore comes through the o2 common mode, not through the stage cubes. Stage 2 squares its input (about 1 mA/V2 of common-mode current per side), which puts 0.9 to 1.1 mV of common mode on o2 at 35, 80 and 115 MHz. Stage 3 then multiplies that common mode with the differential o2 swing (the output NMOS and the mirrored PMOS bend the same way, about 0.37 A/V2), which lands on 5 MHz.

## Second version: common-mode paths with real poles

Common-mode admittances, the even terms of the common-mode current, and the common-mode by differential-mode products were added. The stage 2 common-mode output admittance, loaded by stage 3 and the output common-mode loop, has a negative real part near 80 MHz. Three real poles cannot fit that, and the fit stopped at a 54 % error.

## Third version: vector fitting

The admittances were fitted by vector fitting, with complex pole pairs, into three second-order sections (worst fit error 0.6 %). The model gave 82.27 dB at tt against 79.06 dB, 3.21 dB apart, and from 2.28 to 4.02 dB over the five corners.

Tracing the closed-loop common mode showed the model's stage 1 common-mode gain at 40 MHz at 0.199 at 160 deg, against 0.231 at -177 deg in its own fit. OpenVAF had compiled `ddt()` of a real variable that depends on node voltages (the output common mode yc) with a lag equal to the default pole of one of the section states, so every capacitive term acting on a variable came out lossy and wrong by up to a factor of 6.

## Fix

The capacitive terms now take `ddt()` of the node voltages themselves. The bench also runs each compiled stage alone through the held-output measurement and compares it with the block simulations it was fitted to. It stops when they differ by more than 5 %, and prints the worst as fit_error_pct.

With that fix the model came within 0.18 to 1.79 dB of the extracted core at the five corners. A last term was then added: the even-order common-mode charge of each stage at its input and its output, taken from the common-mode transcapacitance at offsets of the differential input and output, because the stage 3 input draws 28 to 194 nA of common-mode current at 35 to 115 MHz from nonlinear gate charge alone. It brought the worst corner from 1.79 to 1.34 dB.

Results of `signoff run signoff/tisal.toml` (bench model, extracted core) at commit 0abcd97:

| Corner | Model (dB) | Transistors (dB) | Difference (dB) | Realisation error (%) |
|---|---|---|---|---|
| tt | 78.87 | 79.06 | 0.19 | 0.56 |
| ss_cold | 71.41 | 71.10 | 0.31 | 0.56 |
| ss_hot | 73.60 | 74.08 | 0.48 | 0.60 |
| ff_cold | 81.84 | 81.84 | 0.00 | 1.01 |
| ff_hot | 83.98 | 82.64 | 1.34 | 0.73 |

Against the schematic TIA at tt (`--schematic`), the model gives 78.72 dB and the transistors 79.68 dB. The extracted core is not exactly symmetric: it puts 0.5 mV of common mode on o2 at the tone frequencies and even-order products on the differential output, which a symmetric model cannot carry.

Away from the test point the agreement is looser. At tones of 20 and 35 MHz the model reads 3.3 dB (tt) and 4.9 dB (ss_cold) above the extracted core, and 4.5 dB above the schematic at tt, so a mechanism that grows at low offsets is still missing from it (doc/im3_sweep.md).
