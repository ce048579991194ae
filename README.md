# Tisal

Tisal is a fully differential baseband transimpedance amplifier for the receive path of a wireless microcontroller, on IHP SG13G2. It takes the current of a passive mixer into two virtual grounds and delivers 66 dBOhm (2 kOhm differential) with more than 10 MHz of bandwidth. The OTA has three stages and no Miller capacitor. Its loop is kept stable by zeros: Rf with Cf and Rin with Cin in the feedback network, Rc with Cc at the first-stage output, and the Rz Cz doublet of the second stage. A class AB output stage takes its quiescent current from a replica, a continuous-time CMFB holds the output common mode, and a constant-gm beta multiplier with a start-up branch biases every block. Nothing is trimmed.

The nb pin selects a narrow bandwidth for 2 MHz channels. With nb high an NMOS switch joins 40 pF of Cx, through Rx, to each Cf, so the -3 dB point falls from about 18 MHz to about 3.2 MHz at the same transimpedance. With nb low the switch is off and every row of the specification holds with the branch in place.

The gn pin turns on tisal_gneg, a cross-coupled PMOS pair across the two virtual grounds that cancels about 0.72 of the source's and Rf's conductance in band (-4.3 mS a side at tt), which raises the loop gain where in-band products form. It may be high only while the mixer drives the inputs (the datasheet, Negative-conductance setting). With gn low the cell draws no current and every row of the specification holds with it in place.

```
                 Rf || Cf (1 kOhm, 9 pF)
           +-----/\/\/\------------------+
           |                              |
           +--| sw |--Rx--||--Cx----------+     narrow branch, on with nb high:
           |   ^    245 Ohm  40 pF        |     Rx and Cx in series with an NMOS
           |   nb (two inverters)         |     switch at the virtual ground
           |                              |
  inp >----+----->| inp     outp |--------+----> outp
           |      |              |
          Rin     |  tisal_core  |    stage 1: PMOS pair, degenerated loads, Rc Cc
          50 Ohm  |              |    stage 2: NMOS gm, AC-coupled PMOS loads, Rz Cz,
           |      |  OTA + CMFB  |             o2 common mode held at vq
          Cin ----+-- Cd to the  |    stage 3: class AB, crossed mirror, replica vq
          20 pF   |   inn side:  |
           |      |   2 pF, and  |
          vss     |   16 pF with |
                  |   nb high    |
                  | inn     outn |--------> outn
                  | vcm ibn  ibp |
                         |
                    tisal_bias   (beta multiplier, VGS/R reference, vcm, ibg)
                         | ibg
                    tisal_gneg   across inp and inn, on with gn high:
                                 cross-coupled PMOS pair, degenerated NMOS
                                 sinks, a switched 150 Ohm and 15 pF branch

  inn and outn carry the same network as inp and outp. The core is drawn
  (layout/tisal_core.py); the network, the bias and the gn cell stay
  schematic.
```

## Results

Every row, locked and the project's own, is given at tt and at its worst corner, on the extracted core and on the schematic. The extracted figures come from `signoff run signoff/tisal.toml` and `signoff run signoff/tisal_core.toml`, run by `.ci/run` on a clean clone with an empty HOME at commit c249ca9, with the feedback network and the bias as schematics and the resistance of the core's listed routes, computed from its GDS, in series at its pins. In signoff/tisal.toml the core is Magic's extraction of the drawn layout with the fingers of each transistor merged into one instance (each run folder's cells.spice opens with 'tisal_core, extracted by the project'), and in signoff/tisal_core.toml it is Magic's own netlist. The schematic figures come from `signoff sim signoff/tisal.toml BENCH --schematic` at the same commit, with the same route resistances. signoff's own tables label the extracted rows 'met on the schematic', because the feedback network and the bias are schematics. The model rows come from the model bench, which fits the Verilog-A model to the stage netlists at each corner and runs the transistors with the extracted core (or, in the schematic column, with the core's schematic). Rows held over mismatch give the worst of 20 fixed-seed samples, and the corner of a row run in a mode carries its settings (nb=1 or gn=1, and for im3_narrow the second tone and the window), and the worst corner is the one with the least room to the limit. doc/results.md holds the same table, written by `make results-table`, and doc/datasheet.md gives least, typical and greatest over the five corners.

| Row | Limit | tt, extracted | Worst, extracted | tt, schematic | Worst, schematic |
|---|---|---|---|---|---|
| function_tt | 64 to 68 dBOhm | 65.83 | 65.83 (tt) | 65.83 | 65.83 (tt) |
| function | 64 to 68 dBOhm | 65.83 | 64.9 (ff_cold) | 65.83 | 64.9 (ff_cold) |
| zt_1mhz | 64 to 68 dBOhm | 65.83 | 64.9 (ff_cold) | 65.83 | 64.9 (ff_cold) |
| bandwidth | at least 10 MHz | 18.18 | 14.83 (ss_hot) | 18.1 | 14.77 (ss_hot) |
| zin | at most 100 Ohm | 65.68 | 71.08 (ss_hot) | 55.27 | 60.52 (ss_hot) |
| pm_dm | at least 50 deg | 64.68 | 57.47 (ff_cold) | 70.85 | 63.13 (ff_cold) |
| pm_cm | at least 50 deg | 81.9 | 65.81 (ff_hot) | 83.27 | 66.71 (ff_hot) |
| startup | 64 to 68 dBOhm | 65.83 | 64.9 (ff_cold) | 65.83 | 64.9 (ff_cold) |
| noise | at most 12 pA/rtHz | 9.904 | 11.17 (ss_hot) | 9.904 | 11.17 (ss_hot) |
| psrr_1m | at least 45 dB | 53.5 | 50.35 (ss_hot sample 19) | 56.63 | 52.09 (ss_cold sample 3) |
| psrr_48m | at least 30 dB | 39.68 | 35.77 (ss_cold sample 19) | 39.72 | 35.33 (ss_cold sample 7) |
| im3 | at least 60 dB | 77.92 | 69.84 (ss_cold) | 78.84 | 71.5 (ss_cold) |
| im3_stretch | at least 70 dB (stretch) | 77.92 | 69.84 (ss_cold) | 78.84 | 71.5 (ss_cold) |
| power | at most 9 mW | 8.04 | 8.04 (tt) | 8.031 | 8.031 (tt) |
| model_im3 | at most 3 dB | 0.95 | 2.27 (ff_hot) | 0.04 | 0.95 (ff_hot) |
| iq3 | at least 1.2 mA | 1.408 | 1.22 (ss_hot sample 3) | 1.543 | 1.326 (ss_hot sample 20) |
| im3_mismatch | at least 60 dB | not run here | 66.64 (ss_cold sample 13) | not run here | 69.17 (ss_cold sample 3) |
| im3_model | at least 60 dB | 78.87 | 71.48 (ss_cold) | 78.8 | 71.47 (ss_cold) |
| pm_s2cm | at least 50 deg | 62.41 | 55.94 (ff_cold) | 74.03 | 70.25 (ff_cold) |
| turnon | at most 5 us | 1.74 | 3.78 (ss_cold) | 1.36 | 2.3 (ss_cold) |
| turnon_mismatch | at most 5 us | not run here | 3.78 (ss_cold sample 2) | not run here | 3.68 (ss_cold sample 3) |
| pm_dm_mismatch | at least 50 deg | 64.37 | 56.97 (ff_cold sample 8) | 70.03 | 61.74 (ff_cold sample 12) |
| zt_narrow | 64 to 68 dBOhm | 65.35 | 64.58 (ff_cold nb=1) | 65.34 | 64.58 (ff_cold nb=1) |
| bw_narrow | 2.5 to 4.5 MHz | 3.195 | 2.757 (ss_hot nb=1) | 3.194 | 2.757 (ss_hot nb=1) |
| zin_narrow | at most 100 Ohm | 61.66 | 69.09 (ss_hot nb=1) | 52.03 | 58.77 (ss_hot nb=1) |
| pm_dm_narrow | at least 50 deg | 67.27 | 59.3 (ff_cold nb=1) | 72.77 | 64.3 (ff_cold nb=1) |
| pm_dm_narrow_mismatch | at least 50 deg | not run here | 58.02 (ff_cold nb=1 sample 14) | not run here | 61.54 (ff_cold nb=1 sample 12) |
| pm_cm_narrow | at least 50 deg | 109 | 98.33 (ff_hot nb=1) | 109.4 | 96.41 (ff_hot nb=1) |
| noise_narrow | at most 12 pA/rtHz | 9.955 | 11.25 (ss_hot nb=1) | 9.955 | 11.25 (ss_hot nb=1) |
| psrr_1m_narrow | at least 45 dB | not run here | 50.88 (ss_cold nb=1 sample 15) | not run here | 52.66 (ss_cold nb=1 sample 3) |
| psrr_48m_narrow | at least 30 dB | not run here | 39.22 (ss_cold nb=1 sample 19) | not run here | 39.61 (ss_cold nb=1 sample 7) |
| im3_narrow | at least 60 dB | 81.59 | 72.23 (ss_cold f2=79000000.0 nb=1 window=1e-06) | 82.57 | 73.56 (ss_cold f2=79000000.0 nb=1 window=1e-06) |
| mode_switch | at most 5 us | 0.5 | 0.5 (tt) | 0.5 | 0.5 (tt) |
| gneg_ms | 3.8 to 5.2 mS | 4.278 | 3.824 (ss_hot gn=1) | 4.278 | 3.824 (ss_hot gn=1) |
| zt_gn | 64 to 68 dBOhm | 65.91 | 64.96 (ff_cold gn=1) | 65.91 | 64.96 (ff_cold gn=1) |
| pm_dm_gn | at least 50 deg | 60.92 | 53.68 (ff_hot gn=1) | 67.45 | 60.24 (ff_cold gn=1) |
| pm_cm_gn | at least 50 deg | 82.29 | 67.18 (ff_hot gn=1) | 83.91 | 68.31 (ff_hot gn=1) |
| pm_dm_both | at least 50 deg | 62.63 | 54.97 (ff_cold gn=1 nb=1) | 69.13 | 61.05 (ff_cold gn=1 nb=1) |
| pm_dm_both_mismatch | at least 50 deg | not run here | 54.46 (ff_cold gn=1 nb=1 sample 8) | not run here | 60.18 (ff_cold gn=1 nb=1 sample 1) |
| pm_dm_gn_mismatch | at least 50 deg | not run here | 52.98 (ff_hot gn=1 sample 3) | not run here | 59.98 (ff_hot gn=1 sample 15) |
| zin_gn | at most 100 Ohm | 63.43 | 68.21 (ss_hot gn=1) | 53.94 | 58.96 (ss_hot gn=1) |
| noise_gn | at most 12 pA/rtHz | 10.51 | 11.89 (ff_hot gn=1) | 10.51 | 11.89 (ff_hot gn=1) |
| im3_gn | at least 60 dB | 78.67 | 69.4 (ss_cold gn=1) | 80.4 | 71.75 (ss_cold gn=1) |
| im3_inband_gain | at least 6 dB | 6.23 | 5.15 (ss_hot) | 6.17 | 5.13 (ss_hot) |
| startup_gn | 64 to 68 dBOhm | 65.91 | 64.96 (ff_cold gn=1) | 65.91 | 64.96 (ff_cold gn=1) |
| overload_gn | at most 1 us | 0.5 | 0.5 (tt gn=1) | 0.5 | 0.5 (tt gn=1) |
| power_gn | at most 9 mW | 8.634 | 8.634 (tt gn=1) | 8.626 | 8.626 (tt gn=1) |
| pm_dm_drawn | at least 50 deg | 64.68 | 57.47 (ff_cold) | | |

The core as drawn covers 495.5 um by 483.1 um, 239,380 um2 (the figure tisal_core.area_um2 of the same run). Every row but one, locked and the project's own, is met on the extracted core at the five corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, wcs passives) and ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs passives). The row that is not met is im3_inband_gain, the gn setting's in-band IM3 gain, with 5.35 and 5.15 dB against 6 at ss_cold and ss_hot; it stands in the pending list with its reason (the datasheet, Negative-conductance setting). The rows iq3, im3_mismatch, im3_model, pm_s2cm, turnon, turnon_mismatch, pm_dm_mismatch and pm_dm_drawn are the project's own, and so are the rows of the modes: from zt_narrow to mode_switch with nb high, and from gneg_ms to power_gn with gn high (pm_dm_both with both). Every other row runs with nb and gn low and the narrow branch and the gn cell in place. The stretch row for IM3 is printed and gates nothing; at ss_cold it is missed by 0.2 dB. The model rows compare the Verilog-A model, fitted at each corner, with the transistors at the IM3 test point: model_im3 is their difference and im3_model the model's own figure. In that run `signoff run signoff/tisal.toml` ended SIGNOFF OPEN, with only im3_inband_gain open, and `signoff run signoff/tisal_core.toml` SIGNOFF PASS, with the five circuit faults, the route fault and the layout fault caught, and the pending list (`signoff/pending`, which CI prints) holds that row and the work not built yet: the drawn leaves and the macro. That run of `.ci/run` took 708 s on 8 cores and 62.6 CPU minutes (user and system time) with the machine's own PATH. A later clean-clone run at commit 0d1af97, whose circuits, benches and configurations give every figure of that run unchanged, was green in 789 s and 69.4 CPU minutes, and doc/cpu_time.md gives it bench by bench.

The extraction holds the wiring's capacitance but not its resistance, so the benches carry the routes of inp, inn, outp, outn, vsop and vson at the core's pins, and the rest of the wiring is judged in doc/wiring.md, where it is put back into the schematic: at ff_cold it takes pm_dm from 66.3 to 60.4 deg, and it moves no other row by more than a few percent (Layout, and the design note Wiring resistance of the drawn core).

## Set-up

The machine must have ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF for the Verilog-A model, KLayout with the kit's PCells, Magic and netgen (the sign-off command calls them for DRC, LVS and extraction), and the sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
make
make test
```

`make` makes a virtual environment in build/venv (`python3 -m venv --system-site-packages`) with the pinned packages of requirements.txt, again whenever that file changes, then runs every bench once at tt and prints its figures. Every target runs Python from build/venv, whose bin folder leads PATH in the recipes, so the `python3` that `signoff` calls for post-processing and the model bench is the venv's. On Debian and Ubuntu `python3 -m venv` needs python3-venv, which `.ci/run` installs where it is missing. `make test` draws the core, runs the tests in tests/ and the whole sign-off on both configurations, as `.ci/run` does, and `make pytest` runs the tests alone. `make layout` writes the core's GDS to build/gds/ and `make layout-png` its picture, doc/layout.png. `make sizing` sweeps the gm/ID tables and writes every block's sizes to build/sizing.log.

The records below are made outside CI by the make targets named, and each names its commit. Their writers are in records/, where records/records.toml adds the operating-point deck, the drive deck, the crossings and the sweep to the benches of signoff/tisal.toml.

| Record | Target | Contents |
|---|---|---|
| doc/datasheet.md | make datasheet, make plots | the reference manual: results of every row with least, typical and greatest over the five corners from the schematic, the extracted core and the model, and the plots in doc/plots/ (matplotlib) |
| doc/im3_sweep.md | make sweep | IM3 over blocker offsets and across the passband from the model at tt and ss_cold, with nb low and high, with transistor spot checks on the extracted core at three offsets |
| doc/crossings.md | make crossings | every bench, the model bench included, at nominal devices at six crossings of process, supply, temperature and passives, on the extracted core. Every row held at the five corners is met at every crossing, though the stage 3 quiescent current at fast transistors with wcs resistors, 1.08 V and 85 C is only 4 % above its floor (design review, row D2). |
| doc/operating_points.md | make oprecord | drain-source voltage above saturation for every transistor at the five corners, schematic netlists |
| build/routes/drive.json | make drive | the impedance at 1 MHz seen at every net of the core, with the TIA closed in the ac bench, its operating-point voltage, and the DC current of every device, at tt on the schematic. It is built, never committed, and feeds the resistance budget of the routes. |
| doc/results.md | make results-table | the table above, written from the last sign-off run and a schematic run |
| doc/routes.md | make routes | the resistance of every route of the drawn core from its GDS, the listed routes against their budgets, the supply drops at the device currents of tt and every mirror's offset |
| doc/wiring.md | make wiring | the wiring of every net of the drawn core and its supply drops put back into the schematic, every bench at its worst corner with and without it |
| doc/symmetry.md | make symmetry | each matched pair of nets of the extracted core, totals and couplings side by side, and the nominal supply rejection at tt |
| doc/merged_netlist.md | none, written from the runs it names | the merged netlist of the core against Magic's, every bench at tt |
| doc/cpu_time.md | make cpu-record | CPU minutes by bench, the faults included, from the run folders of the last `signoff run signoff/tisal.toml` |

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | virtual grounds, mixer current in at inp and out at inn |
| outp, outn | output | differential output, common mode at vcm |
| nb | input | bandwidth setting, a CMOS level of the 1.2 V domain: low for the specification's 10 MHz, high for the narrow setting (-3 dB between 2.5 and 4.5 MHz) |
| gn | input | negative-conductance setting, a CMOS level of the 1.2 V domain: high turns tisal_gneg on, and only while the mixer drives the inputs |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The drawn core has more pins, all joined in tisal: cmo and cmi (the output common-mode loop), cm2o and cm2i (the stage 2 common-mode loop), and vsop and vson (the sources of the stage 3 NMOS output devices, returned to vss apart from the rest of the core). They let the benches break each loop and read the class AB quiescent current on the extracted netlist. The pins of inp, inn, outp, outn, vsop, vson, vdd and vss are on TopMetal1 beside the devices they serve (Layout).

## Conventions

The mixer is a current source in parallel with 400 Ohm between inp and inn, with no common-mode path. The transimpedance is V(outp, outn) over the source current, so current lost into the 400 Ohm counts against it. The input impedance is seen through 0 V sense sources that carry only the current entering the TIA. Input-referred noise is the differential output noise over the transimpedance, with every device of the bench noisy, the 400 Ohm included. Supply rejection is the vdd ripple over the differential output. The IM3 figure is 20 log10(0.3 mA / I_im3), where I_im3 is the 5 MHz output product divided by the transimpedance at 5 MHz from an AC analysis in the same deck. The turn-on time runs from the end of a 100 ns supply ramp, with a 1 MHz tone of 0.1 mA peak applied, until the output amplitude stays within 0.5 dB of its final value.

Every bench drives nb and gn from deck parameters (nb and gn, default 0) through 1 kOhm at the corner's supply level, so the rows without a setting judge the wide setting with the narrow branch and the gn cell in place and off, and the rows of the modes run the same decks with `at = {nb = 1}`, `at = {gn = 1}` or both. The narrow setting's IM3 row moves the second tone to 79 MHz, so that the product falls at 1 MHz inside its channel, and takes the product over a 1 us window from 300 ns. The mode change is judged by benches/mode_switch.sp, which toggles nb through 1 kOhm with 1 ns edges while the 1 MHz tone runs and times each direction as the turn-on time is timed; its figure cannot read below half a period of the tone (0.5 us). Three benches serve the gn setting alone: benches/gneg.sp holds the cell on its own, its virtual grounds driven by two sources at the DC level that Rf gives them; benches/inband.sp steps gn from low to high in one run with two 0.1 mA tones at 6 and 7 MHz and compares the 5 MHz product in both parts; and benches/overload.sp ramps the supply with gn following it, reads Z_T and power, then clips the output with a 3 mA, 40 MHz burst of 1 us and times the recovery of the 1 MHz tone.

The next stage loads each output with 2 pF to vss, and the outputs with 10 kOhm differential (the input resistor of a following active-RC filter and its wiring). Every bench carries this load.

## Blocks

| Block | File | Contents |
|---|---|---|
| tisal | circuits/tisal.sp | top level, included by the benches, built from tisal_open, which brings out the loop breaks and the output-stage returns, with the route loads to the network and the bias and the resistance of the core's listed routes, computed from its GDS |
| tisal_feedback | circuits/tisal_feedback.sp | Rf (1 kOhm) and Cf (9 pF in two plates) per side, Rin (50 Ohm) in series with Cin (20 pF in three plates) from each input to vss, Cd across the two Cin nodes (2 pF, and 16 pF more through an NMOS switch at ground with nb high), and the narrow branch: Cx (40 pF in five plates) and Rx (245 Ohm) from each output to an NMOS switch at the virtual ground, a 270 kOhm rhigh holding the switch node at the input's level, and the two-inverter buffer of nb |
| tisal_core | circuits/tisal_core.sp | the three stages, the CMFB and the bias mirrors, drawn by layout/tisal_core.py |
| tisal_stage1 | circuits/tisal_stage1.sp | PMOS pair (four units of 900 um by 0.3 um, two a side, 1.6 mA tail) with its NWell on the common source, degenerated NMOS loads, resistive local common mode, Rc (90 Ohm) with Cc (9 pF) |
| tisal_stage2 | circuits/tisal_stage2.sp | NMOS transconductors, AC-coupled PMOS loads, Rz Cz doublet, a 1.5 kOhm differential load, a common-mode loop that holds o2 at vq, and a start-up pull-down on its integrator |
| tisal_stage3 | circuits/tisal_stage3.sp | class AB output, NMOS driven directly, PMOS through a crossed mirror, quiescent current from four replica fingers fed at four times ib through long mirrors |
| tisal_cmfb | circuits/tisal_cmfb.sp | rppd sense pair with bypass caps, PMOS-input amplifier at half the input pair's density, driving the PMOS side of stage 3 |
| tisal_bias | circuits/tisal_bias.sp | cascoded beta multiplier with rppd and start-up, every NMOS unit at vds = vgs, VGS over R reference for the stage 3 replica, vcm generator, and ibg for tisal_gneg, nine tenths constant-gm and one tenth VGS over R |
| tisal_gneg | circuits/tisal_gneg.sp | cross-coupled PMOS pair (1200 um by 0.78 um a side) across the virtual grounds with its PMOS tail, degenerated NMOS sinks that return its DC current, a differential 150 Ohm and 15 pF roll-off branch, and source switches and a two-inverter buffer on gn |

Sizes come from gm/ID tables swept in ngspice (`design/gmid_sweep.sp`, `design/gmid.py`) and the sizing scripts in `design/sizing/`, and were then set by sweeps of the closed loop, as the notes in `doc/notes/` record. The netlists are the source of every size: the sizing scripts compute the sizes that follow from the tables and the design's currents and read those that the closed-loop sweeps set (marked as drawn in build/sizing.log), and tests/test_sizing.py holds every size they give to the netlists. Design failures met on the way and their fixes are in `doc/notes/`, and the reviews of the plan and of the first cut are in `doc/design_review.rst`.

## Layout

layout/tisal_core.py reads the core's netlists, makes each device from the kit's PCells in KLayout (layout/pcells.py), and places and wires them with gdstk. The two halves mirror about a vertical axis: the script draws the p half left of the axis and the n half as its reflection, with every device replaced by its partner, and stops unless each pair of devices differs only by the swap of p and n nets. From the top, the rows are:

- the input pair, its four 900 um units in halves, ABAB over BABA (common centroid, and its own mirror image with p and n swapped), with dummies at both ends, its own NWell on the common source and the tail on both sides
- the MIM capacitors, with Cc3 and Cc4, Cz7 and Cz8 and the outer integrator plates mirrored and the middle integrator plate on the axis
- the stage 1 loads, ABAB over BABA with dummies, with the stage 2 transconductors crossed between the two load rows
- the matched resistors (Rd, Rb1, Rz, Rc, Rs and Rb2), mirrored, each with a dummy strip on either side, and the 1.5 kOhm stage 2 load on the axis
- the PMOS row: bias mirrors split across the axis, the stage 2 loads, the crossed stage 3 mirrors interdigitated with dummies, and the CMFB pair across the axis about its compensation capacitor
- the output row, with the replica fingers inside the output devices and the CMFB bypass capacitors at its outer ends
- a bottom row of the devices that have no partner, centred on the vq capacitor

Sources and gates leave on 0.3 um Metal2 straps to 1 um Metal3 tracks below each row, and drains to tracks above it, with two Via1 cuts on every finger of 2 um or more. A net that is not a pair spans a symmetric range and takes a mirrored pair of 1.2 um Metal4 trunks, and a pair whose tracks meet at the axis takes two tracks between vss guards, the two members changing places from one channel to the next. Capacitor terminals drop through three by three cuts a level, and resistor heads take a Via1 every 0.6 um.

The low-impedance nets have pins on TopMetal1 beside the devices they serve, where the level above reaches them on wide metal. Each part of the input pair takes its gate from a Metal3 bus under it, fed at every drain, and the buses climb to a TopMetal1 band over one row of the pair for inp and over the other for inn. The output devices carry a Via1 on every 0.48 um of each finger and Metal2 sheets over via arrays, and outp, outn, vsop and vson rise to TopMetal1 bars beside them. A TopMetal1 grid lies over every vdd and vss track, joined by columns at both edges, and its pins lie on the grid. The other ports drop on Metal4 to pads at the bottom edge.

layout/routes.py computes the resistance of every route from the built GDS, with the sheet and cut resistances of the kit's Magic extraction deck, from each pin to the contacts of each device it serves. `make layout` writes the routes of inp, inn, outp, outn, vsop and vson into build/routes/tisal_routes.sp, which circuits/tisal.sp includes, so every bench simulates them in series at the core's pins. doc/routes.md (`make routes`) gives them against their budgets (3, 3 and 1 Ohm for the whole path, the top level's strap included), every other net's figure against its driving impedance at tt, the supply drops at the device currents of tt and each mirror's offset. doc/wiring.md (`make wiring`) puts the wiring of every net and the supply drops back into the schematic and runs the benches with and without it.

doc/symmetry.md (`make symmetry`, generated from Magic's netlist) gives each pair's extracted capacitance: every pair's totals agree within 2 % and every coupling within 10 % or 0.5 fF, except the input pair's cross coupling to the stage 1 outputs, whose reason is recorded there. With nominal devices at tt the extracted core's supply rejection is 108.5 dB at 1 MHz and 82.4 dB at 48 MHz, against 76.9 and 63.5 dB for the first drawn core, whose halves did not mirror. The picture is doc/layout.png.

![tisal_core layout](doc/layout.png)

The GDS is built, never committed. `signoff/tisal_core.toml` (kind analog) holds the core to zero DRC errors in the kit's deck, an LVS match and the differential margin, and every bench of `signoff/tisal.toml` simulates the core as extracted. Magic extracts capacitance only and writes one device a finger (1,143 MOS instances). `make layout` merges the fingers of each schematic transistor into one instance (layout/merge.py, 60 devices, wiring as Magic wrote it), and the extracted key in `signoff/tisal.toml` puts that netlist into the benches. It gives Magic's figures at tt and simulates 6 to 20 times faster (doc/merged_netlist.md). `signoff/tisal_core.toml` simulates Magic's own netlist.

## Benches

| Bench | Figures | Analysis |
|---|---|---|
| ac | zt_dbohm, bw_mhz | .ac, 100 kHz to 1 GHz |
| zin | zin_max_ohm | .ac, 20 to 200 MHz, 0 V sense sources |
| loop_dm, loop_cm, loop_s2cm | pm_deg, ugf_mhz | .ac, broken at the core's inp and inn pins (DM), between cmo and cmi (output CM) and between cm2o and cm2i (stage 2 CM) by double injection |
| noise | in_pa and the shares of the OTA, network, source and bias | .noise at 1 MHz |
| psrr | psrr_1m_db, psrr_48m_db | .ac with ripple on vdd, 20 mismatch samples |
| im3 | im3_dbc, output swing, stage 3 peak current, peak current and drain-source swing of the nb switch | .ac at the product 2 f1 - f2, then .tran from 280 ns to the end of the FFT window at 0.1 ns. The deck parameters f1, f2 and window set the tones and the window, which starts at 300 ns. By default they are 40 MHz, 75 MHz and 400 ns, two periods of the 5 MHz product |
| tran | zt_dbohm, power_mw, stage 3 quiescent current | .tran, 1 MHz tone of 0.1 mA peak |
| startup | zt_dbohm | .tran from 0 V with uic, vdd ramped in 10 us, measured 20 to 22 us |
| turnon | turnon_us | .tran from 0 V with uic, vdd ramped in 100 ns with the 1 MHz tone applied |
| quiescent | iq3_ma | .tran of 10 us from 0 V with uic, vdd ramped in 100 ns, stage 3 quiescent current at the vsop and vson returns, 20 mismatch samples |
| model (command) | im3_model_dbc, im3_transistor_dbc, im3_error_db, fit_error_pct | `python3 -m model.bench`: block simulations of the three stages at the TIA's operating point, fits, the Verilog-A model TIA and the transistor TIA through the im3 test, with nb low unless the run sets it (SIGNOFF_NB) and at the f1, f2 and window that the run sets |

The FFT, phase-margin, intercept, noise-share and settling code that the benches call is in `measure/`, with its tests in `tests/`. Both configurations set abstol to 0.1 nA, because the extracted core's one device a finger otherwise needs six times the Newton iterations (the design note Run time of the extracted core).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| stage 1 Rc shorted | tests/faults/stage1_rc_short.patch, then `make layout` remakes the drawn core from the patched netlist | pm_dm in signoff/tisal.toml |
| stage 3 replica mirror output at half width, so the class AB quiescent current falls | tests/faults/stage3_replica_mirror_half.patch, then `make layout` (and `make model` for the second entry) | zin, and im3_model through the model, in signoff/tisal.toml |
| a diagonal unit of the input cross-quad on the wrong drain | tests/faults/crossquad_drain.patch to the layout script, then `make layout` | lvs in signoff/tisal_core.toml |
| the input routes as drawn before their budget: one gate strap a part and 0.3 um tracks to pins at the edge of the core, 94 Ohm | tests/faults/inp_route_narrow.patch to the layout script, then `make layout`, which computes the route into the include | pm_dm in signoff/tisal.toml |

The stage 3 PMOS mirrors at half width were tried first and fail no row (IM3 falls by 3.6 to 5.4 dB, to 67.5 dB at ss_cold), so the replica mirror carries the stage 3 fault.

## Model

model/tisal_ota.va describes one OTA stage: a transconductance with second- and third-order terms, differential and common mode, into its own output admittance, after the stage-by-stage method of the Pini paper (Section IV and the Appendix). `make model` compiles it with OpenVAF into build/model/. The model bench fits it at every corner from block simulations of the stage netlists and compares its IM3 with the extracted core (rows model_im3 and im3_model), and `make sweep` runs it over blocker offsets. The datasheet describes it, and the design note Model IM3 against the transistors records how it came to agree.
