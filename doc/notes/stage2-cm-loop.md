# Stage 2 common-mode loop

The o2 common mode is sensed by two 60 kOhm rppd resistors. A 5-transistor NMOS amplifier compares it with vq and drives vb2, the node from which both Rz feed the M7/M8 gates. A rise of cm2 pulls vb2 up and the PMOS current down, which gives negative feedback.

The first scheme, in which the pair fed a PMOS diode that mirrored into M7/M8, was dropped before simulation. The common-mode path to the PMOS gates is low-passed by Rz and Cz (pole near 70 MHz), and the o2 common-mode node has its own pole near 20 MHz. With the 35 dB or so of loop gain that 10 mV of accuracy needs, the diode node at 1/gm loaded by both Cz gives no dominant pole, and a hand estimate put the phase margin below 20 degrees. The amplifier was made a high-impedance integrator instead, running at a 1 uA tail with 2 pF from vb2 to vdd, so that vb2 with Ccm and both Cz carries the dominant pole. The loop then crosses at 3 to 6 MHz with 69 to 78 degrees of phase margin at every corner, stage 1 driving o1 included.

A systematic offset of 4.6 mV came from the different drain voltages of the two pair devices. The diode-side drain sat 0.16 V above vb2, and the short-length DIBL of the kit's NMOS converts that into current. Sizing the PMOS mirror (0.45 um / 2 um) for a source-gate voltage near that of M7 brought the offset down to 1.4 mV.

The 1 uA tail first came out at 0.53 uA, because its 2 um finger was mirrored from a diode with 10 um fingers. The diode now uses 2 um fingers as well.

| Corner | vq | o2 CM error | with 15 uA skew on o2p | loop gain | crossover | phase margin |
|---|---|---|---|---|---|---|
| tt | 0.45 V | -1.4 mV | -1.5 mV | 65 dB | 4.7 MHz | 73 deg |
| ss_cold | 0.55 V | -1.2 mV | -1.3 mV | 62 dB | 4.1 MHz | 73 deg |
| ff_hot | 0.40 V | -1.5 mV | -1.6 mV | 64 dB | 4.4 MHz | 76 deg |

The loop gain is taken from the vq-to-cm2 response H as T = H / (1 - H). This is exact because vq enters only at the amplifier's input.
