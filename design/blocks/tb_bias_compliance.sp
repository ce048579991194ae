tisal_bias output currents against pin voltage
.include ../corners/tt.inc
.include ../../circuits/tisal_bias.sp

vsup vdd 0 {vdd}
xbias ibn ibp vcm vdd 0 tisal_bias

* ibn pin held at vdd - vn, ibp pin at vp
vn vdd ibn 0.5
vp ibp 0 0.45
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd-0.5}

.control
dc vn 0.35 0.7 0.005
let ibn = 1e6 * i(vn)
meas dc ibn_mid find ibn at=0.5
meas dc ibn_max max ibn
meas dc ibn_min min ibn
let spread_n = 100 * (ibn_max - ibn_min) / ibn_mid
echo "ibn_ua_at_vdd-0.5 $&ibn_mid"
echo "ibn_range_ua      $&ibn_min $&ibn_max"
echo "ibn_spread_pct    $&spread_n"
dc vp 0.3 0.7 0.005
let ibp = 1e6 * i(vp)
meas dc ibp_mid find ibp at=0.45
meas dc ibp_max max ibp
meas dc ibp_min min ibp
let spread_p = 100 * (ibp_max - ibp_min) / ibp_mid
echo "ibp_ua_at_0.45    $&ibp_mid"
echo "ibp_range_ua      $&ibp_min $&ibp_max"
echo "ibp_spread_pct    $&spread_p"
.endc
.end
