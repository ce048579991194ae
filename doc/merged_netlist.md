# Merged netlist of the drawn core

Magic extracts the drawn core with capacitance only and writes one MOS device a finger: 1,115 instances, with 942 wiring capacitors. Every bench of signoff/tisal.toml simulates instead a netlist with one instance for each of the 56 transistors of the schematic and one for each group of dummies, 60 in all, and Magic's wiring unchanged. It gives Magic's figures and simulates 6 to 20 times faster.

## Build

`make layout` writes the netlist in three steps:

1. `python3 layout/tisal_core.py` draws the core into build/gds/tisal_core.gds.
2. `signoff extract signoff/tisal.toml -D core_netlist= tisal_core` writes Magic's netlist to build/extracted/tisal_core.spice. The empty core_netlist takes the extracted key away for this call, since with the key set signoff extract returns the project's netlist instead of Magic's.
3. `python3 layout/merge.py build/extracted/tisal_core.spice build/merged/tisal_core.spice` followed by the core's schematic files writes the merged netlist, whose first lines say that it is generated and by what.

A layout that does not match its schematic still gives its GDS, so that the lvs check of signoff/tisal_core.toml can judge it, but signoff extract then writes no netlist and no merged netlist is written. Every bench of signoff/tisal.toml then fails on the missing file.

A planted fault in a netlist reaches the merged netlist through the same target. Built in a patched copy of the project with `make layout`, stage1_rc_short leaves no Rc resistor, with the gates of xm3 and xm4 and the Cc plates on x1_cm1, and stage3_replica_mirror_half turns the replica mirror output (x3_pr to x3_rp) from m=16 into m=8, 1,107 fingers in all. The rows that catch them are pm_dm and zin.

## Merging

Fingers are grouped when they have the same model, gate, bulk, w and l and the same drain and source as an unordered pair. The schematic is flattened with Magic's net names (x1/cs becomes x1_cs), and a group gets one instance for each schematic transistor with the same terminals and finger size, with that transistor's finger count as m. The four stage 3 replica fingers (xmr1 to xmr4) stay four instances and each input pair side stays two units of 90 fingers. A group that no schematic transistor has, such as the dummies with every terminal on one net, is one instance. A finger count that differs from the schematic's stops the build. Each instance is written with:

| Parameter | Value |
|---|---|
| w, l | the finger's |
| ng | 1 |
| m | the finger count of its schematic transistor |
| ad, as, pd, ps | the mean over the group's fingers, with as and ad, ps and pd exchanged for a finger drawn the other way round |
| pre_layout | 0, as Magic writes it |

Drain and source are taken as most fingers of the group have them, alphabetically on a tie, and the instances are sorted, so that two builds of the same layout give the same file. Every wiring capacitor, resistor (the 1e15 Ohm ties of floating nets included), rppd and MIM capacitor is written as Magic wrote it. A line that cannot be parsed, a finger with ng other than 1 or with an unknown parameter, a missing .ends, or an input that does not begin with Magic's title line stops the build.

Two ways that look equivalent are wrong. One instance with ng=N loses about a quarter of the drain junction capacitance, because PSP takes the gate-edge perimeter of each finger as w/ng. Leaving out pre_layout=0 adds the kit's estimate of overlap and fringe capacitance on top of the wiring that Magic extracted.

With m, the kit's mismatch model scales the threshold and mobility terms by 1/sqrt(m w l), as for N separate fingers, but draws the length and width errors once an instance. That is why each schematic transistor keeps an instance of its own: with one draw for all four replica fingers, where the schematic has four, the worst stage 3 quiescent current of 20 samples at ss_hot fell to 1.193 mA (`signoff run signoff/tisal.toml --only spec,faults` at commit ddb0a30), below the 1.2 mA floor. With one instance a schematic transistor it is 1.261 mA (`signoff sim signoff/tisal.toml quiescent --corner ss_hot --samples 20` at commit c34220f). Magic's netlist draws the length error once a finger, so its samples spread a little less than the schematic's and the merged netlist's. The samples of the two netlists are not the same draws, since the instances differ, so only their spread compares.

## Sign-off

The tisal_core [[cell]] of signoff/tisal.toml names the merged netlist as its extracted netlist, through the [vars] entry core_netlist. signoff then checks that the netlist matches the schematic and holds at least half of Magic's wiring capacitance (it holds all of it), and each bench folder's cells.spice begins with 'tisal_core, extracted by the project'. `-D core_netlist=` on any signoff command simulates Magic's netlist instead. signoff/tisal_core.toml keeps Magic's own netlist, so the row pm_dm_drawn still runs on it.

## Agreement with Magic's netlist

Every bench of signoff/tisal.toml was run at tt with nominal devices on both netlists of the extracted core, two runs at a time, on Magic's netlist at commit 09dbe38 and on the merged netlist at commit c34220f (the commits differ only in layout/merge.py, which Magic's netlist does not read):

```
signoff sim signoff/tisal.toml BENCH --corner tt --samples 0
signoff sim signoff/tisal.toml BENCH --corner tt --samples 0 -D core_netlist=
```

Every printed figure came out the same, to the digits printed, except the transimpedance of the startup bench, 65.855 dBOhm on Magic's netlist and 65.854 on the merged one. The merged netlist gave the same figures again at commit 65c305a, which adds rshunt = 1e15 Ohm to the configuration's simulator options. The times are those of the simulation (deck and post script), from the file times in the run folder. Each signoff sim call spends about 8 s more on Magic's extraction and the netlist check.

| Bench | Figures, both netlists | Magic's netlist (s) | Merged netlist (s) | Ratio |
|---|---|---|---|---|
| ac | zt 65.855 dBOhm, bandwidth 17.943 MHz | 8.2 | 1.0 | 8.3 |
| zin | 63.15 Ohm | 8.5 | 1.1 | 7.5 |
| loop_dm | 68.9 deg, 231.14 MHz, 37.74 dB | 14.2 | 2.4 | 5.9 |
| loop_cm | 72.06 deg, 45.41 MHz, 37.5 dB | 16.2 | 2.1 | 7.8 |
| loop_s2cm | 66.68 deg, 3.5 MHz, 51.04 dB | 17.5 | 2.0 | 8.8 |
| noise | 9.8852 pA/rtHz (OTA 6.92, network 2.897, source 6.437) | 39.6 | 2.0 | 19.9 |
| psrr | 76.852 dB at 1 MHz, 63.484 dB at 48 MHz | 10.9 | 1.0 | 10.6 |
| im3 | 79.06 dB, zt at 5 MHz 65.54 dBOhm, stage 3 peak 0.767 mA | 125.1 | 13.7 | 9.1 |
| tran | 65.855 dBOhm, 8.0392 mW, 1.6945 mA | 52.3 | 5.8 | 9.1 |
| startup | 65.855 and 65.854 dBOhm | 78.4 | 6.5 | 12.0 |
| quiescent | 1.695 mA, offset 0 mV | 21.4 | 2.2 | 9.9 |
| turnon | 1.51 us, 65.84 dBOhm | 33.3 | 3.5 | 9.7 |
| model | model 78.87 dB, transistors 79.06 dB, error 0.19 dB, fit 0.56 % | 144.1 | 17.8 | 8.1 |

## Agreement on the mirrored core

The comparison was run again on the final layout, with the halves mirrored and the CMFB pair and vcm replica at their present sizes, from a clean clone at commit 6a77302 after `make layout model`. Every bench ran at tt with nominal devices, six runs at a time:

```
signoff sim signoff/tisal.toml BENCH --corner tt --samples 0
signoff sim signoff/tisal.toml BENCH --corner tt --samples 0 -D core_netlist=
```

Every figure that the benches print came out the same on both netlists, except the startup bench's transimpedance (65.855 dBOhm on Magic's netlist, 65.856 on the merged one). The table gives the main figures and the wall time of each signoff sim call, the extraction and the netlist check included, which costs about 8 s a call.

| Bench | Figures, Magic's netlist and merged netlist | Magic's netlist (s) | Merged netlist (s) |
|---|---|---|---|
| ac | zt_dbohm 65.856, bw_mhz 17.936 | 15 | 9 |
| zin | zin_max_ohm 62.396 | 15 | 9 |
| loop_dm | pm_deg 69.4, ugf_mhz 234.72 | 20 | 10 |
| loop_cm | pm_deg 87.85, ugf_mhz 45.49 | 21 | 10 |
| loop_s2cm | pm_deg 65.33, ugf_mhz 3.46 | 22 | 11 |
| noise | in_pa 9.8814 | 44 | 11 |
| psrr | psrr_1m_db 126.57, psrr_48m_db 83.111 | 17 | 10 |
| im3 | im3_dbc 78.92, stage3_peak_ma 0.761 | 122 | 27 |
| tran | zt_dbohm 65.856, power_mw 8.0884, iq3_ma 1.7204 | 58 | 17 |
| startup | zt_dbohm 65.855 and 65.856 | 87 | 15 |
| quiescent | iq3_ma 1.7208 | 35 | 11 |
| turnon | turnon_us 1.64 | 43 | 13 |
| model | im3_model_dbc 78.9, im3_error_db 0.02 | 124 | 30 |
