# Noise with gn high at the fast hot corner

## Failure

With the pair at 860 um by 0.56 um, about 3.5 times the gate area of a 0.3 um device at the same W/L, the noise bench with gn high (`signoff sim signoff/tisal.toml noise --at gn=1`) gave 10.90 pA/rtHz at tt, 11.73 at ss_hot and 12.50 at ff_hot, against the 12 pA/rtHz limit.

| Share at ff_hot (pA/rtHz) | |
|---|---|
| 400 Ohm source | 7.03 |
| two Rf | 3.32 |
| OTA | 1.30 |
| cell pair | 9.22 |
| cell sinks | 3.02 |

## Cause

The plan expected ss_hot to bind. The cell's conductance is highest at ff_hot, 5.2 mS against 4.1 at ss_hot, because the constant-gm bias makes gm follow 1/R of rppd, and rppd is lowest at the bcs corners. That tracking follows 1/Rf, but the source's 5 mS, most of the conductance that the cell cancels, does not move, so the fast corners carry more negative conductance and more of its noise for the same in-band gain. On the constant-gm current alone the cell ran from 3.93 mS (ss_cold) to 5.22 (ff_hot), a ratio of 1.33 against the 1.37 that the 3.8 to 5.2 mS row allows, with 6 % more at 85 C than at -40 C on top of the resistor spread.

In the pair's own noise at ff_hot, flicker is about a fifth of the power and the channel noise the rest. ngspice prints part of the channel noise under igig, the PSP model's gate-correlated term, which is flat from 100 kHz to 100 MHz and grows with gate area, so a longer pair buys less than its flicker alone suggests.

## Attempts

Figures at ff_hot, gn high, extracted core:

| Change | noise_gn | pm_dm_both |
|---|---|---|
| pair 1200 um by 0.78 um | 12.20 | 54.6 deg |
| pair 1540 um by 1 um | 12.07 | 49.8 deg |
| 0.78 um pair; bias nine tenths constant-gm and one tenth vgs over r; conductance centred at 3.82 mS at ss_hot; sinks at twice the width and 1.1 kOhm | 11.93 | 55.1 deg |
| the same with sinks at 1.24 kOhm | 11.89 | 55.0 deg |
| 1 um pair, sinks at 1.24 kOhm and a 100 Ohm, 22.5 pF branch | 11.78 | 51.9 deg |

The vgs-over-r current falls with temperature while the constant-gm current rises, so a tenth of it takes the temperature term out: the cell then runs from 3.82 to 4.88 mS, a ratio of 1.28, close to the resistor spread itself. The sinks' noise is near 4kT over their degeneration, so the degeneration takes all the room that ss_hot leaves them, 45 mV above saturation where vcm is 0.45 V; the wider sinks lower their saturation voltage for it.

## Fix

The fourth line stands: 0.78 um pair, the mixed bias, sinks at 1.24 kOhm. The 1 um pair buys 0.11 pA/rtHz for 3 deg of pm_dm_both and 7.5 pF more MIM a side, and the drawn cell's wiring will take from the margin, not from the noise. At tt the conductance is 4.28 mS, 0.72 of the source's and Rf's conductance against the plan's 0.75, which im3_inband_gain must then show to be enough.
