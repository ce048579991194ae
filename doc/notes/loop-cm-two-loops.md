# Common-mode loop margin with both common-mode loops closed

## Failure

With the whole TIA closed, the output common-mode loop (broken between cmo and cmi) crossed over at 2.9 MHz with 24 degrees of phase margin at tt, although stage 3 with the CMFB alone had shown 67 degrees.

## Cause

Stage 2 holds its output common mode at vq with a loop of its own that crossed over near 5 MHz. The output loop, with 5 pF on cmo, sat at nearly the same frequency. Within the output loop the stage 2 common mode was then neither held nor free, and the two loops traded phase.

## Fix

The loops were separated by a factor of about five. The cmo capacitor was lowered to 1 pF, which lifts the output loop, and the stage 2 integrator capacitor was raised from 2 pF to 8 pF, which lowers the stage 2 loop to about 1 MHz. The output loop now crosses over between 4 and 38 MHz with 66 to 98 degrees of phase margin at the five corners.

The capacitors and crossovers above were changed again when the stage 2 loop got a bench of its own; the note Separation of the two common-mode loops gives the values that stand.
