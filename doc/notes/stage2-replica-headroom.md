# Stage 2 transconductor headroom

M5/M6 are a 9/21 replica of the stage 1 loads with 21/9 of their degeneration, so their current follows the stage 1 tail within 2 %. The replica carries the stage 1 degeneration drop to its own source, and its drain sits at vq. With the first Rdeg of 300 Ohm (0.22 V drop) M5 had 0.18 V of drain-source voltage at ff_hot with vq at 0.40 V, equal to its saturation voltage. Rdeg was lowered to 250 Ohm (0.175 V drop). This leaves 0.22 V against 0.17 V at ff_hot, but it moves the stage 1 output common mode from 0.58 V to 0.54 V at tt. At ff_hot with vq at 0.35 V, M5 is again at the edge (0.17 V against 0.18 V).

Because the replica tracks the constant-gm tail, its current moves with ib. It is 0.298 mA at tt, 0.193 mA at ss_cold (-35 %, with ib at 2/3 of tt) and 0.340 mA at ff_hot (+14 %). An undegenerated M5, checked at the earlier operating point, tracked no better (-37 % and -8 %) and needed 0.29 V of saturation voltage.
