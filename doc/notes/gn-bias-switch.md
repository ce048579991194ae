# Bias of the negative-conductance cell at ss_cold

## Failure

In the first cut a PMOS switch in series between the bias output ibg and the cell's diode turned the cell off with gn low. On the cell's own bench (`signoff sim signoff/tisal.toml gneg`) the conductance was 2.02 mS at ss_cold against 3.3 to 5.2 at the other corners: the diode took 14.5 uA of its 50, and ibg sat at 23 mV.

## Cause

The switch's gate was at ground and its source at the diode's gate, 0.65 V at ss_cold, so its gate drive was the diode's gate voltage, near the PMOS threshold at -40 C. Widening it to 20 um still left 0.4 V across it and the bias output's cascode in triode.

## Fix

The diode, its copy to the sink diode and the tail each get a PMOS switch at their source, whose gate sees the whole supply with gn high, with widths in the mirror ratios so that their drops match. gn low opens all three, and the bias output then falls to ground with no current.

A second slip came with the resizing: a diode of 22 fingers of 21.8 um against the tail's fingers of 20 um mirrored 13 % more current than the widths give (455.8 uA for 52.5 uA, a ratio of 8.68 against 7.66). With 20 um fingers in both the ratio is within 1.6 % of the finger count, so the cell sets its ratios by finger count at one finger width.
