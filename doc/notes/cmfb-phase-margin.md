# CMFB loop margin at ff_cold

## Failure

With 3.4 pF on cmo the common-mode loop crossed over at 29.5 MHz at ff_cold, with 47 deg of phase margin. The tt, ss_cold and ff_hot corners had 56 to 63 deg.

## Cause

The loop has its dominant pole at cmo and a second pole at the outputs, set by the stage 3 output resistance (about 380 Ohm a side) and roughly 8 pF of load. At ff_cold the pair's gm and the M13 gm are highest, so the crossover moves up toward that second pole.

## Fix

The cmo capacitor was raised to 5 pF (cap_cmim, 57.9 um square, top plate on cmo, bottom plate on vdd). The crossover is now 10 to 23 MHz, and the phase margin is at least 53 deg over the five corners.
