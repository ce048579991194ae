tisal gneg: conductance of the negative-conductance cell alone
.include benches/parts.sp

.param gn = 1

vsup vdd 0 {vdd}
xbias ibn ibg ibp vcm vdd 0 tisal_bias
xgneg inp inn gn ibg vdd 0 tisal_gneg
xgn gn 0 mode_pin level={gn * vdd}

* the other bias outputs loaded as the core loads them
vibn vdd ibn 0.4
vibp ibp 0 0.6

* the virtual grounds held at the input common mode by two 0 v sources
evcm vc 0 vcm 0 1
vsp inp vc dc 0 ac 0.5
vsn inn vc dc 0 ac 0.5 180

.control
save i(vsp) i(vsn) i(vsup) inp inn
op
let offset_ua = (i(vsp) - i(vsn)) * 1e6
let sink_ua = i(vsp) * 1e6
let supply_ua = -i(vsup) * 1e6
echo "offset_ua = $&offset_ua"
echo "imbalance_ua = $&sink_ua"
echo "supply_ua = $&supply_ua"
ac lin 1 1meg 1meg
let y = i(vsp) / (v(inp) - v(inn)) * 2
let gneg = real(y) * 1e3
let cside = -imag(y) / (2 * pi * 1e6) * 1e12
echo "gneg_ms = $&gneg"
echo "c_side_pf = $&cside"
.endc
.end
