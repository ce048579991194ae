# Bias: supply ripple on ibn

The plain beta multiplier, with its wide NMOS drain on the PMOS diode, moved ibn by 40 %/V at DC and by 20 nA for each millivolt of supply ripple at 1 MHz. The drain of the wide device follows vdd, and an L = 2 um NMOS in weak inversion has gds/ID near 0.5 /V. The rails also coupled ripple into the output gate at 1 to 10 MHz.

The wide side now has its own cascode, gated from the branch resistor string (xrcc above xrc), so both core NMOS devices sit at fixed drain voltages and the DC sensitivity fell to 12 %/V. The gates of the ibn output pair (xmno, xmco) and of the replica sink are fed through 100 kOhm and 1.35 pF filters to vss. The ripple on ibn is now 5 to 7.5 nA/mV at 1 MHz. The rise to about 22 nA/mV at 48 MHz comes from the pin capacitance, since the PMOS diode of the core moves the pin with vdd.

A filter on the PMOS gate of ibp was tried and removed. Without the diode holding that gate, the gate-drain capacitance of xmpo against the vss-referred pin tripled the ripple on ibp.
