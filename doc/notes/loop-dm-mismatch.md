# Differential loop margin over mismatch

## Failure

With 20 mismatch samples at ff_cold, the differential phase margin spread from 58.5 to 66.1 degrees around 62.8 nominal (`signoff sim signoff/tisal.toml loop_dm --corner ff_cold --samples 20`, schematic). A second draw (`--seed 2`) reached 55.6 degrees. The crossover moved between 358 and 467 MHz.

## Cause

The loop crossed over at 408 MHz on a shelf where its gain fell only 13.6 dB a decade while its phase fell about 106 degrees a decade, so one dB of loop gain cost 7.8 degrees. Two parts of the loop made the shelf. Above the Rc Cc zero the stage 1 load becomes Rc in parallel with a degenerated diode, which flattens the stage 1 gain. Above the Rz Cz corner (530 MHz) the stage 2 PMOS loads add their gm and lift the stage 2 gain.

Mismatch was switched on one block at a time (mm_ok = 0 on the others) at ff_cold with the second draw. The spread of the margin had these sigmas:

| Block with mismatch | Sigma of the margin |
|---|---|
| bias | 1.56 deg |
| stage 3 | 1.17 deg |
| stage 2 | 0.58 deg |
| stage 1 | 0.40 deg |
| core mirrors, feedback, CMFB | 0.25 deg or less |

The bias block moves ibn, and with it every gm of stages 1 and 2. ibn 5 % high moves the crossover 8 % up and costs 2.5 degrees. Stage 3 moves its own gm through the quiescent current, which is covered in the stage 3 quiescent note.

## Fix

Cz was halved to 0.6 pF, which moves the Rz Cz corner to about 1 GHz, so the stage 2 PMOS loads no longer lift the gain through the crossover. Rc was lowered from 150 to 90 Ohm with Cc raised from 6 to 9 pF (zero near 200 MHz). The lower shelf puts the crossover between 190 and 315 MHz, where the phase is nearly flat. The figures below are from `signoff sim signoff/tisal.toml loop_dm --corner CORNER --samples 20` on the schematic.

| Corner | Margin | Crossover | Slope at crossover | Gain margin | Worst of 20 samples |
|---|---|---|---|---|---|
| tt | 70.8 deg | 248 MHz | -15.8 dB/dec | 8.7 dB | 70.7 deg |
| ss_cold | 74.8 deg | 241 MHz | -14.0 dB/dec | 8.1 dB | 73.9 deg |
| ss_hot | 76.2 deg | 190 MHz | -16.6 dB/dec | 9.8 dB | 75.8 deg |
| ff_cold | 63.9 deg | 314 MHz | -16.3 dB/dec | 8.4 dB | 63.4 deg |
| ff_hot | 64.7 deg | 268 MHz | -18.3 dB/dec | 9.1 dB | 64.4 deg |

Before the fix, ff_cold had a slope of -13.6 dB/dec and a gain margin of 7.2 dB. The second draw gives at least 62.8 degrees at every corner. The samples now move the crossover by about 20 % but the margin by about one degree.

The lower Rc also lowers the stage 1 gain at the IM3 tones (40 and 75 MHz), since below the zero the load acts as Cc (1 + gm Rc). IM3 at ss_cold fell from 76.7 to 72.4 dB (worst of 20 samples from 73.4 to 70.1 dB). Rc and Cc trade the ff_cold margin against that IM3 at about 0.55 dB a degree.
