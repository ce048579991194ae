tisal quiescent: class AB idle current of stage 3, from a short transient
.include circuits/tisal.sp
.include benches/parts.sp

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cm cm cm2 cm2 sop son vdd 0 tisal_open
xload outp outn 0 next_stage
iin inn inp dc 0
rsrc inp inn 400

* output nmos returns
visp sop 0 0
visn son 0 0

.options method=gear
.control
save i(visp) i(visn) vdd outp outn
tran 1n 200n 0 1n
meas tran inp_avg avg i(visp) from=100n to=200n
meas tran inn_avg avg i(visn) from=100n to=200n
meas tran vop avg v(outp) from=100n to=200n
meas tran von avg v(outn) from=100n to=200n
let iq3 = inp_avg * 1e3
if inn_avg < inp_avg
  let iq3 = inn_avg * 1e3
end
let offset = (vop - von) * 1e3
echo "iq3_ma = $&iq3"
echo "out_offset_mv = $&offset"
.endc
.end
