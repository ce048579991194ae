# Differential loop margin at first closure

## Failure

The first closed loop, with the first-cut zeros (Rin 20 Ohm, Rc 300 Ohm with Cc 1.8 pF, Rz 1.3 kOhm with Cz 1.7 pF), crossed over at 495 MHz with 19 degrees of phase margin at tt.

## Cause

The loop broken at the core inputs showed where the phase went at 500 MHz: stage 1 lagged 42 degrees, stage 2 lagged 71 degrees, and stage 3 with the network lagged 47 degrees after the phase lead of Rin. Stage 2 behaved as an integrator into the stage 3 gate, whose Miller capacitance is about 1 pF a side, so it added phase without gain above 50 MHz. Raising any zero only pushed the crossover up into the poles near 1 GHz. Neutralising the stage 3 gate-drain capacitance made it worse, because that capacitance splits the poles of stage 3.

## Fix

Rin was raised to 40 Ohm, Rc lowered to 150 Ohm with Cc raised to 6 pF, the Rz Cz pole moved to 530 MHz, and a 1.5 kOhm rppd resistor was placed across the stage 2 outputs. The resistor flattens stage 2 to about 200 MHz at a gain near 3, which costs low-frequency loop gain (36 dB instead of 52 dB at tt) but removes most of its phase lag at the crossover. The noise-driven change of the input pair was made in the same step. The differential phase margin is now 72 to 86 degrees at the five corners, with the crossover between 160 and 330 MHz, and IM3 at tt is 77 dB.
