tisal loop_cm: common-mode loop gain by double injection between cmo and cmi
.include circuits/tisal.sp
.include benches/parts.sp

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cmo cmi vdd 0 tisal_split
xload outp outn 0 next_stage
iin inn inp dc 0 ac 0
rsrc inp inn 400

* break between the cmfb output (cmo) and the stage 3 input (cmi)
vinj b cmo dc 0 ac 1
iinj 0 b dc 0 ac 0
vsb b cmi 0

.control
ac dec 40 10k 3g
let tv = -v(cmo) / v(b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 3g
let ti = i(vinj) / i(vsb)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
.endc
.end
