# Layout: halves in mirror image

## Failure

The first drawn core did not mirror about its axis. Its extraction put 197.7 fF on outp against 154.5 on outn, 199.5 on inp against 226.5 on inn, and 32.8 fF from inn to the tail's gate against 1.4 from inp. With nominal devices at tt its supply rejection was 76.9 dB at 1 MHz and 63.5 dB at 48 MHz (`signoff sim signoff/tisal.toml psrr --corner tt --samples 0`, extracted core, commit 64567b2), set by the layout rather than by device mismatch.

The first mirrored build matched the pairs, but the stage 2 common-mode loop lost 12 degrees: 54.2 deg at tt against 66.7 (`signoff sim signoff/tisal.toml loop_s2cm --corner tt --samples 0`, extracted core).

## Cause

The capacitor row, the resistor rows and the routes of the tail gate, vq and cmo had been placed one after another from left to right, so each net of a pair met different neighbours.

In the first mirrored build, every net that is not a pair was given a symmetric track and a mirror pair of trunks, local nets included, and every port of its own ran to both edges of the cell. The mirror node of the stage 2 common-mode amplifier (x2.da) ran from its NMOS pair at one side of the axis to its PMOS mirror at the other, the sense node cm2o ran 465 um beside cmo, and the amplifier's tail node carried mirror trunks 230 um apart. With the nets of the amplifier cut out of the extracted netlist, the margin came back to 69.5 deg at tt, and the mirror and tail nodes alone gave 6.3 deg of it.

## Fix

The n half is drawn as the reflected p half with its nets swapped, device by device, and the script checks that each pair of devices is the mirror image of the other in nets and sizes. The input pair and the stage 1 loads are ABAB over BABA, the stage 2 transconductors cross between the two load rows, and every matched resistor has a dummy strip on each side. A pair whose tracks meet at the axis takes two tracks between vss guards.

Nets met only in channels without matched nets keep their own span and one trunk. Ports of their own are labelled from such a channel, between vss guards. The stage 2 common-mode amplifier sits together on the axis. The loop then has 62.8 deg at tt and 58.0 at ff_cold, against 66.7 and 62.8 before the halves were mirrored. The rest of the loss is the longer sense node cm2o (86.7 fF against 69.8) and the guards beside it.
