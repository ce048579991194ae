# Stage 3 replica and output drain voltage

## Failure

With the replica as a plain diode on ib (13 um of the 494 um output device, ratio 38), the quiescent current per side came out 1.61 mA at tt and 1.18 mA at ss_cold, 0.73 of the tt value. The 1.2 mA floor at ss_cold could not be met while keeping tt near 1.5 mA.

## Cause

The replica runs at vds = vgs, while the output devices sit at vcm. At L = 0.13 um the drain conductance is large (gm/gds near 14), so the difference moves the mirror ratio. At ss_cold vq is 0.53 V and the outputs sit at 0.33 V, which starves the output device. At ff_hot vq is 0.35 V and the outputs sit at 0.70 V, so it carries too much.

## Fix

A PMOS diode, a 12 kOhm rppd and an NMOS diode in series from vdd make a current that grows with vdd - |vgsp| - vgsn, which follows vcm - vq. An NMOS mirror takes this current from the ib node, so the replica receives less of ib at high supply. The current taken is 3.6 uA at ss_cold, 14 uA at tt and 27 uA at ff_hot. The quiescent current per side is now 1.37 mA (ss_cold), 1.49 mA (tt) and 1.42 mA (ff_hot).

Because the correction is subtracted from ib, the quiescent current follows ib with a gain of about 1.4. With ib 30 % high it rises to 2.04 mA at tt and 2.13 mA at ff_hot per side.
