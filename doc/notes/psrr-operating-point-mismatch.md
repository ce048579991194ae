# Supply rejection: operating point of a mismatch sample

## Failure

On the merged netlist of the extracted core, the psrr run of ss_cold sample 1 gave no value (`signoff run signoff/tisal.toml --only spec,faults` at commit c34220f). The operating point failed: dynamic and true gmin stepping and source stepping each stopped at a singular matrix, the transient operating point found a timestep too small, and the rows psrr_1m and psrr_48m ended in error.

## Cause

ngspice reported the singular matrix at the nets between the segments of rppd meanders (net_54_55_n199_38 and the like), which Magic writes as nets of their own with no device other than the two segments on them. The sample itself is an ordinary one. The merged netlist draws other random numbers than Magic's, since its instances differ, so the same draw had not been simulated before.

## Fix

The configuration sets rshunt = 1e15 Ohm, which ties every node to ground. The sample then converges at the first attempt and gives 62.60 dB at 1 MHz and 47.60 dB at 48 MHz. A normal sample (ss_cold sample 2) gave 60.9445 and 42.1968 dB with and without it, and every bench at tt gave the same figures as before (doc/merged_netlist.md). Raising the Newton iteration limit (itl1) from 100 also helped, but only at 1000 and not at 500, so it was not used.
