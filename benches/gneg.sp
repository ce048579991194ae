tisal gneg: conductance of the negative-conductance cell alone
.include benches/parts.sp

.param gn = 0

vsup vdd 0 {vdd}
xbias ibn ibg ibp vcm vdd 0 tisal_bias
xgneg inp inn gn ibg vdd 0 tisal_gneg
xgn gn 0 mode_pin level={gn * vdd}

* the other bias outputs loaded as the core loads them
vibn vdd ibn 0.4
vibp ibp 0 0.6

* The virtual grounds are held by two sources for the signal, through capacitors
* that are shorts at 1 MHz, and sit at the dc level that Rf gives them: 1 kohm
* to vcm, as the output common mode is held there, through inductors that are
* open at 1 MHz. A sink that does not return the pair's current moves them.
evcm vc 0 vcm 0 1
rfp vc fp 1k
rfn vc fn 1k
lfp fp inp 1
lfn fn inn 1
cap inp ap 1
can inn an 1
vsp ap 0 dc 0 ac 0.5
vsn an 0 dc 0 ac 0.5 180

.control
save i(vsp) i(vsn) i(vsup) inp inn vc
op
let shift_mv = (v(inp) + v(inn) - 2 * v(vc)) / 2 * 1e3
let offset_mv = (v(inp) - v(inn)) * 1e3
let supply_ua = -i(vsup) * 1e6
echo "shift_mv = $&shift_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
ac lin 1 1meg 1meg
let y = i(vsp) / (v(inp) - v(inn)) * 2
let gneg = real(y) * 1e3
let cside = -imag(y) / (2 * pi * 1e6) * 1e12
echo "gneg_ms = $&gneg"
echo "c_side_pf = $&cside"
.endc
.end
