tisal_bias supply ripple to vcm and the output currents
.include ../corners/tt.inc
.include ../../circuits/tisal_bias.sp

vsup vdd 0 dc {vdd} ac 1m
xbias ibn ibp vcm vdd 0 tisal_bias

* core stand-ins with sense sources
vsn ibnl ibn 0
xcoren ibnl ibnl vdd vdd sg13_lv_pmos w=20u l=1u
vsp ibp ibpl 0
xcorep ibpl ibpl 0 0 sg13_lv_nmos w=10u l=1u
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd-0.5}

.control
ac dec 50 10 1g
let vcm_uv = 1e6 * mag(v(vcm))
let raw_uv = 1e6 * mag(v(xbias.vr))
let filter = mag(v(vcm) / v(xbias.vr))
let ibn_na = 1e9 * mag(i(vsn))
let ibp_na = 1e9 * mag(i(vsp))
meas ac vcm_dc find vcm_uv at=10
meas ac vcm_1m find vcm_uv at=1e6
meas ac vcm_48m find vcm_uv at=48e6
meas ac raw_1m find raw_uv at=1e6
meas ac corner_hz when filter=0.7071 fall=1
meas ac ibn_1m find ibn_na at=1e6
meas ac ibn_48m find ibn_na at=48e6
meas ac ibp_1m find ibp_na at=1e6
meas ac ibp_48m find ibp_na at=48e6
let db_1m = 20 * log10(vcm_1m / 1000)
let db_48m = 20 * log10(vcm_48m / 1000)
echo "per 1 mV of supply ripple"
echo "vcm_uv_dc_1m_48m  $&vcm_dc $&vcm_1m $&vcm_48m"
echo "vcm_db_1m_48m     $&db_1m $&db_48m"
echo "raw_vcm_uv_1m     $&raw_1m"
echo "filter_corner_hz  $&corner_hz"
echo "ibn_na_1m_48m     $&ibn_1m $&ibn_48m"
echo "ibp_na_1m_48m     $&ibp_1m $&ibp_48m"
.endc
.end
