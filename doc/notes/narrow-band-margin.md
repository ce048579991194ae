# Differential margin of the narrow setting

## Failure

The first cut of the narrow branch took the plan's values: Cx of five 8 pF plates a side, Rx of rppd near 190 Ohm and an NMOS switch of 100 um at 0.5 um, so that the branch came to about 220 Ohm. On the extracted core (`signoff sim signoff/tisal.toml loop_dm --at nb=1`, one run a corner) the differential margin with nb high was 51.9 deg at ff_hot, 52.5 at ff_cold and 59.0 at tt, and the switch was 53 Ohm at ss_cold and 56 at tt, above the 40 Ohm that its linearity needs. A switch of 160 um, which is 33 Ohm at ss_cold and 38.5 at ss_hot, took the margin at ff_hot to 50.7 deg. Either way the narrow setting met its 50 deg row by less than the spread of 20 mismatch samples and the losses that the wiring resistance adds in silicon (the design note Wiring resistance of the drawn core).

## Cause

The input common mode sits higher than the plan assumed: the switch's source is at 0.48 V at ss_cold, 0.61 V at tt and 0.79 V at ff_cold rather than 0.40 V, so its gate drive is 0.59 to 0.60 V and its overdrive 0.21 to 0.33 V. 100 um of it was therefore about twice the plan's on-resistance.

At the loop's crossover (230 to 300 MHz) Cx is a few ohms and the branch is the resistance Rx plus the switch in parallel with Cf. It makes the feedback network partly resistive where it was capacitive, so the feedback factor loses phase. Probes at ff_hot with nb high and Rin at 40 Ohm, one change at a time:

| Narrow branch | pm_dm at ff_hot |
|---|---|
| wide setting, for reference | 59.5 deg |
| rppd 285 Ohm, switch replaced by 35 Ohm with no capacitance | 54.3 deg |
| the same with 8 pF of Cx in place of 40 pF | 54.9 deg |
| rppd 285 Ohm and the 160 um switch | 52.5 deg |
| rppd 245 Ohm and the 160 um switch | 51.9 deg |
| rppd 190 Ohm and the 160 um switch | 50.7 deg |
| rppd 285 Ohm and the switch, with 1 or 3 pF across Rx | 52.9, 52.8 deg |

About 5 deg is the branch's resistance itself and about 2 deg the switch's capacitance (0.37 pF of gate and its junctions on each virtual ground). Cx hardly matters, and a capacitor across Rx gives nothing back. A larger Rx returns about 0.6 deg for each 50 Ohm, but it raises the rejection floor above the Rx zero, 2 (Rf || Rx), and pulls the -3 dB point towards the band.

## Fix

Rin was raised from 40 to 50 Ohm, which moves the Rin Cin zero from 200 to 160 MHz and gives the input node more real part at the crossover, so the feedback factor leads there in both settings. Rx was set to 245 Ohm of rppd, about 280 Ohm with the switch, and the switch to 160 um at 0.5 um. Rin of 60 Ohm gave 1.3 deg more at ff_hot but took the crossover at ff_cold to 330 MHz, where the margin fell by 1 deg in the wide setting, so 50 Ohm stands.

| Figure, extracted core | Rin 40 Ohm, Rx 245 Ohm | Rin 50 Ohm, Rx 245 Ohm |
|---|---|---|
| pm_dm with nb high, ff_hot | 51.9 deg | 54.8 deg |
| pm_dm with nb high, ff_cold | 52.5 deg | 54.5 deg |
| pm_dm with nb high, worst of 20 samples at ff_cold | | 54.2 deg |
| pm_dm wide, ff_hot | 59.5 deg | 62.0 deg |
| pm_dm wide, ff_cold | | 60.8 deg |
| zin wide and narrow, ss_hot | | 73.3 and 78.4 Ohm |
| bw_narrow, ss_hot and ff_cold | | 2.76 and 3.81 MHz |

The rows pm_dm_narrow and pm_dm_narrow_mismatch hold it at the five corners and over 20 samples at ff_cold, and the fault rx_short (the switch alone in series with Cx) takes pm_dm_narrow to 42.88 deg at ff_cold in the sign-off run at commit e7f1a67.
