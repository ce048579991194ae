tisal loop_cm: common-mode loop gain by double injection between cmo and cmi
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cmo cmi cm2 cm2 0 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 ac 0
rsrc inp inn 400

* break between the cmfb output (cmo) and the stage 3 input (cmi)
vinj b cmo dc 0 ac 1
iinj 0 b dc 0 ac 0
vsb b cmi 0

.control
* at ss with bcs passives, 1.08 V and -40 C gmin and source stepping fail, and
* the transient fallback at its default 100 ns step had not settled after 20
* minutes; at 10 ns over 4 us it settles in a few
optran 1 1 1 10n 4u 0
ac dec 40 10k 3g
let tv = -v(cmo) / v(b)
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
