# Separation of the two common-mode loops

Stage 2 holds the o2 common mode at vq with an integrator on vb2, and the CMFB holds the outputs at vcm through M13. The output loop must be the faster of the two by at least five times, so that within it the o2 common mode stays held. Both loops are broken by double injection at core pins, the stage 2 loop between cm2o and cm2i (loop_s2cm) and the output loop between cmo and cmi (loop_cm).

## Failure

With 8 pF on vb2, a 1 uA amplifier tail and 1 pF on cmo, the stage 2 loop crossed over at 3.1 MHz at tt, only 1.9 times below the output loop at 5.9 MHz, and had 51.0 deg of phase margin at ff_cold.

## Cause

The 8 pF gave a stage 2 crossover of 2.3 to 4.0 MHz, not the 1 MHz once expected, while the output loop stayed at 4.4 to 6.4 MHz at four corners. Close to each other, the loops trade phase, and the stage 2 margin fell to 51 deg.

## Slowing the stage 2 loop

Halving the amplifier tail to 0.5 uA moved the stage 2 loop to 1.2 to 2.3 MHz and met the separation, but it cost supply rejection at 1 MHz. The stage 2 loop is what keeps ripple off the M7 and M8 gates at 1 MHz, because vb2 is coupled to vdd by Ccm and to o1 by both Cz. The o2 common-mode ripple at 1 MHz rose from -1.3 dB to +4.0 dB of the supply ripple at ss_hot, and psrr_1m fell to 40.7 dB on the worst of 20 samples. Note that a device added to the netlist changes the draws of the devices after it, so a single sample cannot be compared across versions, only the nominal ripple and the worst of a set. A larger amplifier mirror (0.9 um / 10 um, for offset) added a pole near the crossover and left 48 deg at ff_cold. Both were dropped.

## Fix

The stage 2 loop keeps its speed, and the output loop was lifted instead:

- The cmo capacitor was lowered from 1 pF to 0.4 pF. The output loop gain has a shelf between 10 and 20 MHz, where the feedback network loads the outputs resistively. With 0.4 pF the shelf stays 2.4 dB above unity at ss_cold, the lowest corner, so the crossover lies above it.
- Ccm was raised from 8 pF to 12 pF (three 4 pF plates) and the amplifier tail from 1 uA to 1.5 uA. The crossover stays near where it was, and the o2 common-mode ripple at 1 MHz falls from -1.3 dB to -6.3 dB of the supply ripple at ss_hot.
- The amplifier pair grew from 8 um / 2 um to 12 um / 2 um, so that its lower gate-source voltage leaves the tail 37 mV above saturation at ff_hot with 1.5 uA. The mirror is 0.54 um / 2 um, which puts its source-gate voltage within 12 mV of M7's at tt and brings the nominal o2 common-mode error from -1.1 to -1.4 mV down to -0.57 to +0.18 mV.

Results from `signoff sim signoff/tisal.toml loop_s2cm --corner CORNER` and `loop_cm`, schematic:

| Corner | Stage 2 crossover | Stage 2 margin | Output crossover | Output margin | Ratio | Before: stage 2, output |
|---|---|---|---|---|---|---|
| tt | 3.57 MHz | 66.2 deg | 51.1 MHz | 95.0 deg | 14.3 | 3.12 MHz 56.4 deg, 5.89 MHz 83.2 deg |
| ss_cold | 2.91 MHz | 65.6 deg | 41.9 MHz | 105.9 deg | 14.4 | 2.50 MHz 55.1 deg, 4.36 MHz 77.8 deg |
| ss_hot | 2.52 MHz | 70.1 deg | 34.8 MHz | 101.6 deg | 13.8 | 2.27 MHz 63.4 deg, 5.18 MHz 93.8 deg |
| ff_cold | 4.78 MHz | 62.1 deg | 72.8 MHz | 90.0 deg | 15.2 | 4.03 MHz 51.0 deg, 6.44 MHz 75.2 deg |
| ff_hot | 2.98 MHz | 76.4 deg | 65.1 MHz | 64.9 deg | 21.8 | 2.71 MHz 74.1 deg, 21.8 MHz 99.7 deg |

At the stage 2 crossover the output loop still has 9.7 to 16.9 dB of gain. The output margin is lowest at ff_hot, where the crossover reaches the pole that the stage 3 output resistance forms with the load.

Over 20 mismatch samples at tt the o2 common-mode error is -0.28 mV on average with a standard deviation of 1.38 mV (-2.58 to +2.28 mV), against -1.68 mV and 1.59 mV before. The amplifier mirror dominates the spread, and a larger mirror would bring its pole toward the crossover. psrr_1m on 20 samples at ss_hot (`signoff sim signoff/tisal.toml psrr --corner ss_hot --samples 20`) is 52.5 dB at worst, and psrr_48m 45.3 dB, against 48.2 dB and 41.3 dB before.
