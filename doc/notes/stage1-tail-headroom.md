# Stage 1 tail saturation when hot

The tail (5400 um / 1 um, gm/ID 18 at tt) reaches a saturation voltage of 0.097 V at ss_cold with 0.89 mA, below the 0.12 V it gets there. When hot, the model's saturation voltage does not fall with width. At ss_hot, 1.5 and 2 times the width lower it only from 0.145 V to 0.138 V and 0.135 V, since the device is already in weak inversion and the limit is about 4.5 UT (UT is 31 mV at 85 C).

With the inputs at 0.41 V at ss_hot the pair's source sits at 0.936 V, so the tail gets 0.144 V against 0.146 V and is at the edge of saturation, with an output conductance of about 1 mS. The fix belongs to the vcm generator. Its tail allowance must be at least 0.17 V at 85 C (about 5.5 UT), which puts vcm near 0.38 V at ss_hot. The pair still has 0.36 V of drain-source voltage there.
