tisal tran: transimpedance and supply power from a 1 MHz tone
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cm cm cm2 cm2 sop 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 sin(0 0.1m 1meg)
rsrc inp inn 400

* output nmos return, p side
visp sop 0 0

* the default reltol: at 1e-4 the operating point of the extracted core at ss_cold
* failed every stepping method, and the figures agree within 0.01 dB either way
.options method=gear
.control
save i(visp) vdd outp outn vsup#branch
tran 2n 5u 0 2n
let vout = v(outp) - v(outn)
meas tran vout_pp pp vout from=3u to=5u
let psup = -i(vsup) * v(vdd)
meas tran pavg avg psup from=3u to=5u
meas tran inp_avg avg i(visp) from=3u to=5u
let zt = db(vout_pp / 2 / 0.1m)
let power = pavg * 1e3
let iq3 = inp_avg * 1e3
echo "zt_dbohm = $&zt"
echo "power_mw = $&power"
echo "iq3_ma = $&iq3"
.endc
.end
