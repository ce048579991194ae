# CMFB tail headroom

The CMFB pair compares the output common mode (cms) with vcm, so its common source sits one pair source-gate voltage above vcm. vcm is made as vdd minus a replica of the input device's source-gate voltage minus a tail allowance, and the CMFB tail gets that allowance only if its pair runs no denser than the input pair.

## Failure

x4.xmt was in triode at every corner. Its drain-source voltage against its saturation voltage, from a `--schematic` run with operating-point probes:

| Corner | Before | After |
|---|---|---|
| tt | 0.134 V / 0.146 V | 0.198 V / 0.128 V |
| ss_cold | 0.108 V / 0.109 V | 0.148 V / 0.097 V |
| ss_hot | 0.163 V / 0.167 V | 0.238 V / 0.148 V |
| ff_cold | 0.105 V / 0.120 V | 0.155 V / 0.104 V |
| ff_hot | 0.173 V / 0.182 V | 0.260 V / 0.158 V |

## Cause

The pair (45.6 um / 0.5 um a side, 40 uA) ran at 2.2 times the input pair's current per square, and at a different length, so its source-gate voltage was 18 to 50 mV above that of the vcm replica. The tail itself (176 um / 1 um, 80 uA) ran at 0.45 uA/um, with a saturation voltage 11 to 23 mV above that of the stage 1 tail.

## Fix

The pair is now 120 um / 0.3 um a side in 24 fingers of 5 um, the input pair's finger at half its density, so its threshold follows the replica's over corners and its source-gate voltage sits 23 to 37 mV below the replica's. The tail is 352 um / 1 um at the stage 1 tail density, with its reference (xmpb) widened to 220 um to keep the 1.6 ratio. The tail now stays 51 to 103 mV above saturation, 51 mV at ss_cold and ff_cold.

The wider pair raised the CMFB gain, and the output common-mode loop crossed over higher. Its capacitor was then set for the separation from the stage 2 loop, which the note on the two common-mode loops describes.

## Mirror output and amplifier inputs at ss_hot

The operating-point record then showed the CMFB mirror output (xm4) 9 mV short of the 30 mV margin at ss_hot, where cmo sits one M13 source-gate voltage below a 1.08 V supply, and the stage 2 common-mode amplifier inputs (xmca, xmcb) just at it. The CMFB mirror doubled in width (8.8 um at 2 um, gm/ID 9), which lowers its saturation voltage: xm4 keeps 102 mV at ss_hot. The stage 2 amplifier inputs went to 2 um fingers (6 um at 2 um), which raises their gate-source voltage by about 30 mV and moves that much of the room under da from the tail to them: 64 mV for the inputs at ss_hot and 47 mV for the tail at ff_hot. On the extracted core the output loop keeps 56.8 deg (ff_hot) and the stage 2 loop 62.8 deg (ff_cold), and iq3 over 20 samples at ss_hot is 1.30 mA at worst (`make oprecord`; `signoff sim signoff/tisal.toml BENCH --corner C`, extracted core).
