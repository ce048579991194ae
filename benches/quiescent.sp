tisal quiescent: class AB idle current of stage 3, from a transient from 0 V
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 pwl(0 0 100n {vdd})
xdut inp inn inp inn outp outn outp outn cm cm cm2 cm2 sop son nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0
rsrc inp inn 400

* output nmos returns
visp sop 0 0
visn son 0 0

* The core is on within 3 us of the supply ramp, but the output common mode
* follows the 100 kHz vcm filter, which moves the current by 1.7 % at 5 us.
* At 10 us it reads about 0.1 % low.
.options method=gear reltol=1e-4
.control
save i(visp) i(visn) outp outn
tran 10n 10u 0 10n uic
meas tran inp_avg avg i(visp) from=9.5u to=10u
meas tran inn_avg avg i(visn) from=9.5u to=10u
meas tran vop avg v(outp) from=9.5u to=10u
meas tran von avg v(outn) from=9.5u to=10u
let iq3 = inp_avg * 1e3
if inn_avg < inp_avg
  let iq3 = inn_avg * 1e3
end
let offset = (vop - von) * 1e3
echo "iq3_ma = $&iq3"
echo "out_offset_mv = $&offset"
.endc
.end
