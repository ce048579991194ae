# Run time of the extracted core

## Failure

The first extracted core (1237 transistor fingers, 898 wiring capacitors) took 480 s for the tran bench at tt, against 3 s for the schematic, and 218 s for one im3 run. At that pace the rows held over mismatch would have needed about five CPU hours a sign-off.

## Cause

Magic writes one device a finger, so each Newton iteration evaluates the PSP model about 1200 times, 6.3 ms an iteration against 0.5 ms on the schematic. That accounts for a factor of twelve. The rest came from convergence: a 500 ns transient took 18 iterations a time point on the extracted core and 2.9 on the schematic, for the same 258 time points. With the default abstol of 1 pA, the current test of some finger among the twelve hundred kept failing. With abstol at 0.1 nA the same run took 2.6 iterations a point and gave the same figures.

## Fix

The models and analog configurations set abstol = 1e-10 for every run. The smallest bias currents in the core are the 0.1 to 0.35 uA of the stage 2 start-up pull-up and the 1.5 uA tail of the stage 2 common-mode amplifier, at least three orders above it.

The im3 transient runs at a 0.1 ns step instead of 0.05 ns. On the schematic the product moved by 0.04 dB at most at tt, ss_cold and ff_hot (0.2 ns would have moved it by 0.14 dB).

The input pair units use 10 um fingers (90 a unit) instead of 5 um (180 a unit), which takes 360 fingers out of the extracted netlist. The gate resistance of a 10 um finger at 0.3 um length is about 1 Ohm a unit, far below the 40 Ohm of Rin.

The im3 row over mismatch runs at ss_cold alone, its lowest corner. Times on the extracted core at tt with 8 runs in parallel: im3 110 s, startup 100 s, tran 70 s, turnon 60 s, an AC bench 10 to 20 s.
