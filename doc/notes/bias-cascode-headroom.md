# Beta multiplier cascodes out of saturation

## Failure

The operating-point record showed the diode-side cascode of the beta multiplier (xmcd) with its drain-source voltage 20 to 130 mV below its saturation voltage at tt, ss_hot and ff_hot, and the unit device under it (xmnd) and the output sinks under their cascodes (xmno, xmnr) with only 9 to 37 mV above it.

## Cause

The cascode gate was made by a resistor above the unit's gate, with the unit's gate tied to the cascode drain. In that connection the two devices share the unit's gate-source voltage: the drain-source voltages of xmnd and xmcd add up to vgs of xmnd, 0.21 V at ff_hot at gm/ID 18. Two saturation voltages and 60 mV of margin do not fit into it at any inversion level the kit's low threshold allows. Making the units narrower or shorter moved the shortfall from one device to the other.

## Fix

The cascode unit is now a diode stacked on the unit diode, so the cascode gate rail sits at vgs(xmnd) + vgs(xmcd), and both resistors of the old string are gone. Every NMOS unit of the block, the wide side xmn2 and the output sinks included, now runs at vds = vgs of the unit (0.25 V against 0.25 V for xmnd and xmn2 at tt, 0.20 against 0.21 at ff_hot), which also matches the two sides of the beta multiplier better than before. Rs was trimmed from 11.9 to 11.3 kOhm to keep ibn at 51 uA at tt.

The vcm replica sink's cascode (xmcr) has its drain at the replica node, about vcm, 0.42 V at ss_hot. At 1.5 units wide it leaves 39 mV to itself at ss_hot and 36 mV to xmnr at ff_hot.

The vcm tail allowance rose from 0.165 V to 0.19 V (xra 64 um to 72 um), because the stage 1 tail kept only 26 mV above its saturation voltage at ff_cold. It now keeps 42 mV or more at the five corners.

Run: `make oprecord` (doc/operating_points.md) and `signoff sim signoff/tisal.toml startup --corner CORNER` at the five corners, schematic.
