tisal_bias start-up from a 0 V supply ramp
.include ../corners/tt.inc
.include ../../circuits/tisal_bias.sp
.option method=gear reltol=1e-4

vsup vdd 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})
xbias ibn ibp vcm vdd 0 tisal_bias

* core stand-ins with sense sources
vsn ibnl ibn 0
xcoren ibnl ibnl vddl vddl sg13_lv_pmos w=20u l=1u
vsp ibp ibpl 0
xcorep ibpl ibpl 0 0 sg13_lv_nmos w=10u l=1u

.control
save v(vdd) v(vcm) i(vsn) i(vsp) i(vsup) @n.xbias.xms1.nsg13_lv_pmos[ids] @n.xbias.xms3.nsg13_lv_nmos[ids]
tran 10n 20u uic
let ibn = 1e6 * i(vsn)
let ibp = 1e6 * i(vsp)
let ibias = -1e6 * i(vsup)
let ipull = 1e6 * @n.xbias.xms1.nsg13_lv_pmos[ids]
let ikick = 1e6 * @n.xbias.xms3.nsg13_lv_nmos[ids]
meas tran ibn_final find ibn at=20u
meas tran ibn_12 find ibn at=12u
meas tran ibn_11 find ibn at=11u
meas tran ibn_max max ibn from=12u to=20u
meas tran ibn_min min ibn from=12u to=20u
meas tran ibp_final find ibp at=20u
meas tran ibp_12 find ibp at=12u
meas tran vcm_final find v(vcm) at=20u
meas tran vcm_12 find v(vcm) at=12u
meas tran ibias_final find ibias at=20u
meas tran ipull_final find ipull at=20u
meas tran ikick_final find ikick at=20u
meas tran ikick_peak max ikick from=0 to=20u
meas tran ibn_half when ibn=25 rise=1
let err_12 = 100 * (ibn_12 - ibn_final) / ibn_final
let err_11 = 100 * (ibn_11 - ibn_final) / ibn_final
let band_lo = 100 * (ibn_min - ibn_final) / ibn_final
let band_hi = 100 * (ibn_max - ibn_final) / ibn_final
let errp_12 = 100 * (ibp_12 - ibp_final) / ibp_final
echo "ibn_err_12us_pct  $&err_12"
echo "ibn_err_11us_pct  $&err_11"
echo "ibn_band_12_20_pct $&band_lo $&band_hi"
echo "ibp_err_12us_pct  $&errp_12"
echo "vcm_12us_20us_v   $&vcm_12 $&vcm_final"
echo "startup_pull_ua   $&ipull_final"
echo "startup_kick_ua   $&ikick_final peak $&ikick_peak"
.endc
.end
