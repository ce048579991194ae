tisal overload: transimpedance and power after a supply ramp, then recovery from a 40 MHz burst
.include circuits/tisal.sp
.include benches/parts.sp

* burst times and the record from 19 to 30 us, which measure/post_overload.py holds too
.param t_burst = 23u
.param burst_length = 1u
.param nb = 0
.param gn = 0

vsup vdd 0 pwl(0 0 10u {vdd})
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
iin inn inp dc 0 sin(0 0.1m 1meg)
rsrc inp inn 400

* gn from the same 1.2 V domain through 1 kohm, ramping with vdd
vgn drive 0 pwl(0 0 10u {gn * vdd})
rgn drive gn 1k

* 3 mA at 40 MHz, 40 whole periods, so the burst starts and ends at zero current
bburst inn inp i = (time >= t_burst && time <= t_burst + burst_length) ? 3m * sin(2 * pi * 40meg * (time - t_burst)) : 0

.options method=gear reltol=1e-4
.control
save outp outn vdd vsup#branch
tran 5n 30u 19u 5n uic
let vout = v(outp) - v(outn)
meas tran vout_pp pp vout from=20u to=22u
let psup = -i(vsup) * v(vdd)
meas tran pavg avg psup from=20u to=22u
let zt = db(vout_pp / 2 / 0.1m)
let power = pavg * 1e3
echo "zt_dbohm = $&zt"
echo "power_mw = $&power"
set wr_singlescale
set wr_vecnames
wrdata overload.dat vout
.endc
.end
