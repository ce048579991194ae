tisal loop_dm: differential loop gain by double injection at the core inputs
.include circuits/tisal.sp
.include circuits/tisal_feedback.sp
.include circuits/tisal_bias.sp
.include circuits/tisal_gneg.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn cinp cinn outp outn outp outn cm cm cm2 cm2 0 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 ac 0
rsrc inp inn 400

* break between the network (inp, inn) and the core pins (cinp, cinn)
vinjp bp inp dc 0 ac 0.5
vinjn bn inn dc 0 ac 0.5 180
iinjp 0 bp dc 0 ac 0
iinjn 0 bn dc 0 ac 0
vsbp bp cinp 0
vsbn bn cinn 0

.control
ac dec 40 100k 3g
let tv = -(v(inp) - v(inn)) / (v(bp) - v(bn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 100k 3g
let ti = (i(vinjp) - i(vinjn)) / (i(vsbp) - i(vsbn))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
