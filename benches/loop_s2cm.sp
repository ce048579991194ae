tisal loop_s2cm: stage 2 common-mode loop gain by double injection between cm2o and cm2i
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cm cm cm2o cm2i 0 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 ac 0
rsrc inp inn 400

* break between the o2 common-mode sense (cm2o) and the amplifier input (cm2i)
vinj b cm2o dc 0 ac 1
iinj 0 b dc 0 ac 0
vsb b cm2i 0

.control
ac dec 40 10k 3g
let tv = -v(cm2o) / v(b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 3g
let ti = i(vinj) / i(vsb)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
