# Input noise at ss_hot

## Failure

The noise row gave 11.97 pA/rtHz at ss_hot against 12 (`signoff sim signoff/tisal.toml noise --corner ss_hot`, schematic). The 400 Ohm source was 34.5 % of the output noise power and the four input pair units 46 % (flicker 24 %, channel thermal 17 %, gate current 6 %).

## Cause

The pair units (600 um by 0.3 um) ran at 0.7 uA/um. Their flicker noise scales with 1/(W L) and their channel noise with 1/gm, and at that density both were still large.

## Fix

Each unit is now 900 um by 0.3 um (180 fingers of 5 um) at the same 1.6 mA tail. Width was preferred to length, because for the same phase margin the wider unit gave less noise. With the final sizes elsewhere, the units gave:

| Unit | ss_hot noise | ff_cold margin |
|---|---|---|
| 600 um by 0.3 um | 11.97 pA/rtHz | 69.1 deg |
| 600 um by 0.45 um | 11.85 pA/rtHz | 63.5 deg |
| 700 um by 0.4 um | 11.53 pA/rtHz | 63.6 deg |
| 800 um by 0.3 um | 11.36 pA/rtHz | 65.6 deg |
| 900 um by 0.3 um | 11.15 pA/rtHz | 63.9 deg |
| 1000 um by 0.3 um | 10.98 pA/rtHz | 62.4 deg |

The margin falls because the wider pair runs at a higher gm/ID and lifts the stage 1 gain at the crossover. The pair is now 41 % of the output noise power at ss_hot (flicker 18 %, channel thermal 17 %, gate current 6 %), and the whole TIA gives 9.89 pA/rtHz at tt and 11.15 pA/rtHz at ss_hot.

At 0.46 uA/um the pair needs about 15 mV less source-gate voltage than the vcm replica in the bias block, which still models the old density. That leaves the tail 42 mV above its saturation voltage at ff_cold, where it had 26 mV. The replica and the CMFB pair were later sized again from this density (note: vcm replica and CMFB pair density).
