# Layout: halves in mirror image

## Failure

The first drawn core did not mirror about its axis. Its extraction put 197.7 fF on outp against 154.5 on outn, 199.5 on inp against 226.5 on inn, and 32.8 fF from inn to the tail's gate against 1.4 from inp. With nominal devices at tt its supply rejection was 76.9 dB at 1 MHz and 63.5 dB at 48 MHz (`signoff sim signoff/tisal.toml psrr --corner tt --samples 0`, extracted core, commit 64567b2), set by the layout rather than by device mismatch.

The first mirrored build matched the pairs, but the stage 2 common-mode loop lost 12 degrees: 54.2 deg at tt against 66.7 (`signoff sim signoff/tisal.toml loop_s2cm --corner tt --samples 0`, extracted core, commit dc6df9c).

## Cause

The capacitor row, the resistor rows and the routes of the tail gate, vq and cmo had been placed one after another from left to right, so each net of a pair met different neighbours.

In the first mirrored build, every net that is not a pair was given a symmetric track and a mirror pair of trunks, local nets included, and every port of its own ran to both edges of the cell. The sense node cm2o carried 163 fF against 70 and the amplifier's tail node x2.ct 80 fF against 15. The mirror node x2.da ran from the amplifier's NMOS pair on one side of the axis to its PMOS mirror on the other. Cutting the wiring capacitance of x2.da, x2.ct, cm2i and cm2o out of an extracted netlist of a later build (commit f39350f, 58.4 deg at tt) gave 69.5 deg, that of x2.da and x2.ct alone 64.7, and that of cm2i and cm2o 63.3.

## Fix

The n half is drawn as the reflected p half with its nets swapped, device by device, and the script checks that each pair of devices is the mirror image of the other in nets and sizes. The input pair and the stage 1 loads are ABAB over BABA, the stage 2 transconductors cross between the two load rows, and every matched resistor has a dummy strip on each side. A pair whose tracks meet at the axis takes two tracks between vss guards.

Nets met only in channels without matched nets keep their own span and one trunk. Ports of their own drop on Metal4 from their lowest channel to pads at the bottom edge instead of running to a side edge, and the stage 2 common-mode amplifier sits together on the axis, which brings x2.da from 73.9 to 16.7 fF and cm2o from 69.8 to 44.9 fF. The two tracks of a pair that meets at the axis keep 0.8 um spaces, which takes 25 fF off each stage 1 output and 16 fF off each stage 2 output.

Figures at tt and the corners named, nominal devices, extracted core (`signoff sim signoff/tisal.toml BENCH --corner CORNER --samples 0`), before at commit 64567b2 and after at commit 55c5c9d:

| Figure | Before | After |
|---|---|---|
| supply rejection at 1 and 48 MHz, tt | 76.9, 63.5 dB | 127.6, 83.3 dB |
| loop_dm, tt, ff_hot, ff_cold | 68.9, 62.4, 62.4 deg | 69.4, 62.9, 62.8 deg |
| loop_cm, tt, ff_hot, ff_cold | 72.1, 56.8, 73.6 deg | 81.3, 66.6, 79.2 deg |
| loop_s2cm, tt, ff_cold | 66.7, 62.8 deg | 65.1, 60.4 deg |
| im3, tt | 79.06 dB | 79.02 dB |
| noise, tt | 9.885 pA/rtHz | 9.885 pA/rtHz |

The stage 2 common-mode loop keeps 2.4 deg less at ff_cold than before. Its sense node cm2o no longer couples to cm2i across the loop break (34.5 fF before). Moving the vq capacitor and the CMFB compensation capacitor onto the axis cost it 1.3 deg at ff_cold (61.7 deg at commit 5d5bfd7), and moving the amplifier beside the vq capacitor gave none of that back. The rest was not traced further.
