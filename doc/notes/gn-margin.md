# Loop margins with the negative-conductance cell

## Failure

The first cut of tisal_gneg had its pair at 860 um by 0.56 um, about 4.7 pF a side, and a branch of 150 Ohm and 15 pF from each virtual ground to ground, switched in by gn. On the extracted core with Cin at 20 pF a side (`signoff sim signoff/tisal.toml loop_dm --at gn=1`, one run a corner):

| Setting | ff_hot | ff_cold |
|---|---|---|
| no cell, nb low and high | 61.97 and 54.83 deg | 60.78 and 54.49 deg |
| cell in place, gn low, nb low and high | 57.58 and 50.03 deg | 56.68 and 49.71 deg |
| gn high, nb low and high | 54.28 and 46.12 deg | 55.01 and 47.2 deg |
| gn high without the branch, nb low and high | 47.3 and 40.13 deg | 47.5 and 40.81 deg |

With gn low the cell's capacitance alone took pm_dm_narrow below its row, an earlier row that must still hold, and pm_dm_both missed by 4 deg.

## Cause

The cell's gate and drain capacitance sits on the virtual grounds directly, without the Rin zero, and lowers the real part of the input node at the crossover (200 to 300 MHz), which is what leads the feedback factor's phase there. With gn high the cell cancels most of what remains of that real part, since its conductance is flat far above the band.

A low-pass in the cross-coupled gates, the other way to roll the conductance off, was ruled out by noise before it was simulated. A resistor in series with a gate adds its 4kTR, times gm squared, to the drain current, which equals the device's own channel noise at R near gamma/gm, about 180 Ohm. A pole near 30 MHz against 2 to 5 pF of gate needs 1 to 3 kOhm, six to twenty times that noise.

## Attempts

1. The branch always on, over a grid of 75 to 150 Ohm and 15 to 30 pF a side. More capacitance helped at every resistance: 75 Ohm with 30 pF gave pm_dm_both of 50.13 deg at ff_hot and 51.43 at ff_cold, and 60 Ohm with 60 pF 54.63 and 55.74.
2. Cin raised from 20 to 52 pF a side (seven 7.5 pF plates), the branch switched by gn as before: pm_dm_both 59.21 deg at ff_hot and 59.15 at ff_cold, pm_dm_narrow with gn low 63.9 and 62.05, and IM3 at ss_cold 70.67 dB, against 70.47 with 20 pF. The common-mode loop, though, fell from 70.24 to 46.8 deg at ff_hot with gn low and to 41.3 with gn high, because the outputs drive Cin through Rf as a common-mode load, and so does the branch.
3. The added 32 pF a side made differential instead: 16 pF across the two Cin nodes (two plates with their bottom plates on opposite sides), and the branch's capacitors meeting at its switch, which then sits at ground with the whole supply on its gate. The differential figures are those of attempt 2, and pm_cm at ff_hot is 65.85 deg with gn low and 67.23 with gn high.

4. Cd kept differential but switched in with nb only, as two 32 pF halves that meet at a switch held at ground (commit 291217c). In the wide setting its 1 mS of susceptance at 5 MHz had taken the in-band IM3 gain of the gn setting from 6.44 to 4.84 dB at tt (the design note Source of the in-band product). Without it the wide setting's margins fall: in that commit's sign-off run pm_dm was 54.56 deg at ff_cold with gn low, and pm_dm_gn 51.1 deg at ff_hot, 50.34 over 20 samples.
5. 2 pF of Cd left on in the wide setting (commit 47cc2b2): pm_dm_gn 53.7 deg at ff_hot and 54.1 at ff_cold, for 0.2 dB of the in-band gain. 4 pF gave 55.9 deg and 8 pF 59.5, for 0.4 and 0.8 dB.

## Fix

Attempt 5 stands, with the pair at 1200 um by 0.78 um that the noise with gn high needs (the design note Noise with gn high at the fast hot corner). Its figures at the five corners are in the datasheet. The added MIM comes to about 64,000 um2: 1,300 for the 2 pF, 42,700 for the two halves of Cd and 20,000 for the branch. Cd costs the wide setting's supply rejection at 48 MHz a little, since it lowers the loop gain there: with 16 pF of Cd on in both settings the worst of 20 samples at ss_cold was 33.1 dB against 36.8 without it.
