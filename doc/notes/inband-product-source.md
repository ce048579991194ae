# Source of the in-band product

The figures down to the section Attempts on the cell as built come from the first cut of tisal_gneg (its pair 860 um by 0.56 um, a 150 Ohm and 15 pF roll-off branch from each virtual ground to ground, Cin 20 pF, at commit 7fc0abe), which missed pm_dm_both (46.1 deg at ff_hot) and, with gn low, pm_dm_narrow (49.7 deg at ff_cold).

The inband bench drives two tones of 0.1 mA peak at 6 and 7 MHz through the 400 Ohm source and reads the product at 5 MHz, with gn low from 0.5 to 1.5 us and high from 6.5 to 7.5 us of the same run. The row im3_inband_gain asks for at least 6 dB between the two. The cell's turn-on disturbs the bias block (ibn falls by about 43 mV and vcm by about 19 mV at tt), and the product needs about 5 us after the toggle to come within 0.1 dB of its final value, hence the long wait before the second window.

| Corner | im3 gn low | im3 gn high | im3_inband_gain |
|---|---|---|---|
| tt | 86.28 dB | 93.18 dB | 6.90 dB |
| ss_cold | 82.06 dB | 87.61 dB | 5.55 dB |
| ss_hot | 81.65 dB | 87.40 dB | 5.75 dB |
| ff_cold | 88.21 dB | 96.20 dB | 7.99 dB |
| ff_hot | 88.33 dB | 96.94 dB | 8.61 dB |

The tt and ss_cold rows are from `signoff sim signoff/tisal.toml inband --corner CORNER --samples 0` on the extracted core. The other three were read at the same windows from a 14 us record of the same deck.

## Where the product is made

Every figure in this section is from a scratch copy of the project at tt, with the inband deck writing the virtual grounds (inp, inn), the core's input pins, o1, o2 and the outputs. The linear gain of each stage at 5 MHz was taken from an AC run at the same operating point, and what a stage adds beyond its gain times its input was referred back to the virtual ground.

| Stage | Product made, referred to the virtual ground, gn low | gn high |
|---|---|---|
| stage 1 (virtual ground to o1) | 0.015 uV | 0.017 uV |
| stage 2 (o1 to o2) | 0.050 uV | 0.051 uV |
| stage 3 (o2 to the outputs) | 1.409 uV | 1.477 uV |
| at the virtual ground, all stages | 1.438 uV | 1.512 uV |

The core's input pins carry the same 5 MHz voltage as the virtual grounds. Stage 3 makes about 97 % of the product, and the same share was found at ss_cold. A common-mode-only load of 20 mS on o2 (driven by the o2 common mode less its own slow average) lowers the product by 1.3 dB with gn low and 1.5 dB with gn high, so a small part of it comes through the o2 common mode, as at the main two-tone test (the design note Model IM3 against the transistors, section Cause: the o2 common mode).

## Why gn gains less than the loop gain

The product at the output is the product at the virtual ground times the noise gain of the network, NG = 1 + Zf Y, where Zf is Rf in parallel with Cf and Y is the admittance from each virtual ground to everything else (source, Rin and Cin, core input, cell, narrow-band switch). The ratio of the 5 MHz output to the 5 MHz virtual-ground voltage in the transient equals the NG of an AC run within 1.6 % in magnitude and 0.1 deg in phase, at tt and ss_cold in both settings. At most 0.07 nA (0.13 nA at ss_cold) of the 2.2 nA (4.1 nA) input-referred product can therefore enter at the virtual grounds. No source outside the loop is found, and the cell's own distortion is part of that small remainder.

| Corner, cell | Loop gain at 5 MHz, gn low and high | NG at 5 MHz, gn low and high | NG change | im3_inband_gain |
|---|---|---|---|---|
| tt, schematic cell | 34.36 and 42.21 dB | 6.26 and 2.69 | 7.35 dB | 6.90 dB |
| tt, ideal -4.5 mS | 34.39 and 44.06 dB | 6.24 and 2.24 | 8.90 dB | 8.57 dB |
| ss_cold, schematic cell | 33.43 and 39.92 dB | 6.64 and 3.29 | 6.11 dB | 5.55 dB |
| ss_cold, ideal -4.5 mS | 33.45 and 43.23 dB | 6.62 and 2.34 | 9.04 dB | 8.69 dB |

The loop gain is from the loop_dm bench at its point nearest 5 MHz (5.02 MHz), and NG from a series source at the core's outputs. The ideal cell is a B element of -2.25 mS across inp and inn, scaled by v(gn)/v(vdd), which is -4.5 mS a side for a differential signal. The product follows NG, not the loop gain, and the product at the virtual ground rises by 0.4 to 0.5 dB with gn high, so the figure falls about 1 dB short of the loop gain's rise.

NG stays large because the cell cancels the conductance at the virtual grounds but not their susceptance. Y at 5 MHz, from NG and Zf with Rf and Cf at their corner values:

| Corner, setting | Conductance | Susceptance |
|---|---|---|
| tt, gn low | 5.33 mS | 1.22 mS |
| tt, gn high | 0.93 mS | 1.73 mS |
| tt, gn high, ideal cell | 0.86 mS | 1.11 mS |
| ss_cold, gn low | 5.35 mS | 1.19 mS |
| ss_cold, gn high | 1.52 mS | 1.74 mS |

Cin through Rin accounts for 0.63 mS of the susceptance. With gn high the cell adds 0.52 mS at tt, of which its roll-off branch (150 Ohm and 15 pF a side) gives 0.47 mS. At ss_cold the cell also cancels less conductance: the gneg bench reads 3.89 mS a side there against 4.46 mS at tt. Worked through NG, the cell's susceptance costs 1.3 dB at tt and 1.1 dB at ss_cold, and the missing conductance a further 1.4 dB at ss_cold.

## Runs at tt, one change at a time

In the scratch copy:

| Change | im3 gn low | im3 gn high | im3_inband_gain |
|---|---|---|---|
| none | 86.28 dB | 93.18 dB | 6.90 dB |
| Rf and Rin as ideal resistors of 1 kOhm and 50 Ohm | 86.19 dB | 93.08 dB | 6.89 dB |
| cap_cmim of the feedback network and stage 1's Cc as ideal capacitors | 86.28 dB | 93.18 dB | 6.90 dB |
| common-mode-only load of 20 mS on the outputs | 86.14 dB | 92.94 dB | 6.81 dB |
| common-mode-only load of 20 mS on o2 | 87.61 dB | 94.63 dB | 7.03 dB |
| cell replaced by the ideal -4.5 mS | 86.35 dB | 94.92 dB | 8.57 dB |
| cell removed | 86.35 dB | 86.35 dB | 0.00 dB |
| cell without its roll-off branch | 86.28 dB | 94.50 dB | 8.22 dB |
| roll-off branch with one 7.5 pF plate a side | 86.28 dB | 93.82 dB | 7.54 dB |

The kit models cap_cmim as a linear capacitor with a temperature coefficient only, so ideal capacitors change nothing. That run edited the deck that signoff had written, since signoff refuses a core netlist that no longer matches the schematic.

## What would reduce it

The figure of the row depends on how much of the virtual grounds' admittance the cell leaves. Without its roll-off branch the cell reaches 8.22 dB at tt, but the differential margin with gn high falls from 61.7 to 54.5 deg at tt, and with nb high as well to 48.1 deg. One 7.5 pF plate a side gives 7.54 dB at tt and 6.18 dB at ss_cold for 2.8 to 3.1 deg of margin (58.8 deg at tt, 51.1 deg at ff_hot and 52.2 deg at ff_cold with gn high). Holding the cell's conductance at 4.5 mS a side at the slow corners would return about 1.4 dB at ss_cold. With the susceptance that remains without the cell (1.12 mS, more than half of it Cin), a complete cancellation of the conductance would leave NG at 1.66 at tt, about 11.5 dB below gn low. With the 1.73 mS that the network has when the cell is on, it would leave 2.16, about 9.2 dB, so the figure cannot pass about 9 dB at tt unless the cell's in-band capacitance or Cin shrinks.

The product itself comes from stage 3 in both settings. More gain ahead of stage 3 at 5 MHz (stage 1 gives 25.4 and stage 2 only 1.13 at tt) or a more linear stage 3 lowers it by the same amount with gn low and high, which leaves im3_inband_gain unchanged.

## Attempts on the cell as built

The cell that holds the noise and the margins (the design notes Loop margins with the negative-conductance cell and Noise with gn high at the fast hot corner) has more capacitance on the virtual grounds than the first cut, and less conductance at the slow corners: 3.82 mS at ss_hot and 3.87 at ss_cold against 4.28 at tt. Figures of `signoff sim signoff/tisal.toml inband` and `loop_dm --at gn=1`, extracted core:

| Attempt | im3_inband_gain tt, ss_cold, ss_hot | pm_dm_gn, ff_hot |
|---|---|---|
| 1. Cd of 16 pF across the Cin nodes in both settings (commit de4a0af) | 4.84, 4.09, 3.89 dB | 64.4 deg |
| 2. Cd switched in with nb only (commit 291217c, sign-off run) | 6.44, 5.56, 5.34 dB | 51.1 deg, 50.34 over 20 samples |
| 3. as 2, with one 7.5 pF plate a side in the roll-off branch | 7.00, 6.07, 5.88 dB | 47.8 deg |
| 4. as 2, with the bias at about three quarters constant-gm | the cell gives 3.83 mS at ss_hot, no more than in 2 | |
| 5. as 2, with 2 pF of Cd left on in the wide setting (commit 47cc2b2) | see the results | 53.7 deg |

Each fails at ss_cold and ss_hot. The cause is the one above, now bound by the other rows. The conductance at the slow corners cannot rise, since the cell's gm follows 1/R of rppd (1.25 times from ss_hot to ff_hot) and ff_hot already carries all the conductance that noise_gn allows. The susceptance cannot fall either: Cin and the roll-off branch hold pm_dm_gn, which falls by 3.3 deg for the 0.24 mS that one plate of the branch takes off. The fourth attempt shows that no mix of the two bias currents helps, because their ratio between ss_hot and ff_hot is set by the resistor spread in both. Attempt 5 stands. It gives up 0.2 dB of the in-band gain at the slow corners for 2.6 deg of pm_dm_gn, which was within 0.34 deg of its limit over mismatch. The row im3_inband_gain stays in signoff/pending with its best figure.
