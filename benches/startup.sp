tisal startup: transimpedance after a supply ramp from 0 V
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 pwl(0 0 10u {vdd})
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 sin(0 0.1m 1meg)
rsrc inp inn 400

.options method=gear reltol=1e-4
.control
tran 5n 22u 0 5n uic
let vout = v(outp) - v(outn)
meas tran vout_pp pp vout from=20u to=22u
let zt = db(vout_pp / 2 / 0.1m)
echo "zt_dbohm = $&zt"
.endc
.end
