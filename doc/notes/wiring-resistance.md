# Wiring resistance of the drawn core

## Failure

The drawn core met every row on its extraction, but Magic's extraction here writes capacitance only, so every net of the core reached the benches as one node and every wire as zero ohms. Computed from the GDS of the landed core (commit 2a6a4ef's layout, `layout/routes.py` run on it at this note's commit), the route from the inp pin at the edge of the core to the gates of x1.xm1b was 110.6 Ohm, from the outp pin to the drains of x3.xmnp 12.2 Ohm and from the vsop pin to the sources of x3.xmnp 8.4 Ohm, against budgets of 3, 3 and 1 Ohm. The supplies reached the devices through 30 to 41 Ohm from a single pin at the corner, so the device currents at tt dropped up to 47 mV on vdd and 22 mV on vss, and the stage 1 tail x1.xmt sat 27.8 mV nearer vdd than its diode x1.xmpd.

Put back into the schematic (`make wiring`, records/wiring.py, nominal devices), the landed core's wiring gave these figures. The first column carries only the three listed routes at the core's pins, the second every net of the core and the supply drops as well.

| Figure | Schematic | Listed routes | All the wiring |
|---|---|---|---|
| pm_dm at tt | 73.6 deg | 49.4 deg | 33.1 deg |
| pm_dm at ff_cold | 66.3 deg | 40.3 deg | 23.7 deg |
| power at tt | 8.03 mW | 7.32 mW | 9.46 mW |
| iq3 at ss_hot | 1.462 mA | 1.235 mA | 1.139 mA |

Silicon drawn as the landed core would have missed pm_dm at every corner, the power limit and the stage 3 quiescent floor.

## Cause

Every signal route was a 0.3 um Metal3 track (0.29 Ohm a micron) or a 0.4 um Metal4 trunk, and every change of layer was a single cut of 9 Ohm: one Via1 on each finger's strap, one cut a level in the capacitor terminals (27 Ohm from a MIM plate down to Metal2) and one Via1 at each resistor head. The input pins sat at the edge of the core, 233 um from the pair, and each part of the pair took its gate through one strap. The supply tracks reached the cell only through Metal4 rails of 3 um down the two edges.

The extraction could not show any of it. Magic writes the wiring of a net as its capacitance to its neighbours and ground, and the merged netlist keeps Magic's wiring as it is, so the benches judged the devices and the capacitance of the drawing, never the resistance of its metal.

## Fix

The input pair takes its gates from a Metal3 bus under each part, fed by two Via1 cuts at every drain and at the end of the gate bar, and each bus climbs through cut arrays to a TopMetal1 band over one row of the pair, which is the pin. The parts in the other row reach the band through a Metal5 jog over half their column. The output devices carry a Via1 on every 0.48 um of each finger, their straps join in Metal2 sheets over via arrays, and the outp, outn, vsop and vson tracks rise through cut arrays to TopMetal1 bars beside the devices, which are the pins. Signal tracks are 1 um wide and trunks 1.2 um, straps 0.3 um with two Via1 cuts on fingers of 2 um or more, capacitor terminals go through three by three cuts a level, and resistor heads take a Via1 every 0.6 um. A TopMetal1 grid lies over every supply track, joined by columns at both edges, with its pins on the grid. Pairs that meet at the axis change places from one channel to the next.

`make layout` computes the listed routes from the GDS and writes them to build/routes/tisal_routes.sp, which circuits/tisal.sp includes, so every bench of both configurations simulates them in series at the core's pins. `make routes` writes doc/routes.md and `make wiring` doc/wiring.md.

| Route | Budget | Landed core | Now |
|---|---|---|---|
| inp, inn to the pair's gates | 3 Ohm | 110.6 Ohm | 0.42 Ohm |
| outp, outn to the output drains | 3 Ohm | 12.2 Ohm | 0.98 Ohm |
| vsop, vson to the output sources | 1 Ohm | 8.4 Ohm | 0.46 Ohm |
| worst supply drop at tt | stated | 47 mV | 4.4 mV (x3.xm13n and p), 1.6 mV elsewhere |
| worst mirror offset | 1 mV | 27.8 mV | under 1 mV |

Each figure is the resistance from the pin to the contacts of one device taken together, since the transistor and the merged netlist join its fingers. The core's share leaves 2.0 to 2.6 Ohm of each budget for the top level's strap, and 0.54 Ohm of the output-stage return's.

With all the wiring put back into the schematic (doc/wiring.md), pm_dm is 70.3 deg at tt and 60.4 deg at ff_cold against 73.6 and 66.3 without it, and no other figure of the record moves by more than a few percent. Every net still listed over a tenth of its driving impedance in doc/routes.md is covered by that run. Its resistance in series with the devices moves no row past its limit. The supply figures assume that the level above straps the TopMetal1 grid along its columns. With only the corner pins fed, x1.xmt sat 1.45 mV from its diode.

The drawing added capacitance. On the extracted core, pm_dm at ff_cold fell from 62.88 to 59.74 deg and pm_s2cm from 61.01 to 56.35 deg (`signoff sim signoff/tisal.toml BENCH --corner ff_cold --samples 0`, commit 079e326), and the core grew from 465.4 by 416.9 um to 495.5 by 483.1 um. Widening o1, o2 and the Rz Cz node to 2 um was tried and dropped. It gained 2.0 deg in the wiring record and lost 1.7 deg on the extracted core. The wiring resistance and the extracted capacitance are never simulated together, because signoff's lvs refuses the resistors in an extracted netlist. Their costs at ff_cold, 5.9 and 6.5 deg, add up to an estimate of about 54 deg.

## Attempts

| Step | pm_dm at tt, wiring record | Listed routes |
|---|---|---|
| pins beside the devices, gate buses, output sheets | 2.4 deg (supply drops included) | within budget |
| signal tracks 1 um, trunks 1.2 um | not run | within budget |
| cut arrays at capacitors and resistors, two strap vias | 70.4 deg (signal wiring only) | within budget |
| supply grid on TopMetal1 | 70.3 deg | within budget |
