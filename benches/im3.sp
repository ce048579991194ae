tisal im3: product at 2 f1 - f2 of two 0.3 mA tones, 40 and 75 MHz unless set
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0
.param f1 = 40meg f2 = 75meg window = 400n
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam window = {window}

vsup vdd 0 {vdd}
xdut inp inn inp inn coutp coutn outp outn cm cm cm2 cm2 0 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}

* stage 3 output current through sense sources
vsop coutp outp 0
vson coutn outn 0

* two tones and the ac probe share the 400 ohm source
iac inn inp dc 0 ac 1
itone1 inn inp dc 0 sin(0 0.3m {f1})
itone2 inn inp dc 0 sin(0 0.3m {f2})
rsrc inp inn 400

.options method=gear
.control
* the post takes the tones and the fft window from this file
let start = 300e-9
print f1 f2 start window > im3_tones.txt

let product = 2 * f1 - f2
ac lin 1 $&product $&product
let zt = v(outp) - v(outn)
let zt_re = real(zt)
let zt_im = imag(zt)
set wr_singlescale
set wr_vecnames
wrdata im3_ac.dat zt_re zt_im

* the default window holds two periods of the 5 MHz product
* a 0.1 ns step moves the product by 0.04 dB at most against 0.05 ns
let stop = start + window
let settled = start - 20e-9
save all @n.xdut.xnet.xswp.nsg13_lv_nmos[ids]
tran 0.1n $&stop $&settled 0.1n
let vout = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
let iop = i(vsop)
let ion = i(vson)
let iswitch = @n.xdut.xnet.xswp.nsg13_lv_nmos[ids]
let vswitch = v(xdut.xnet.sp) - v(inp)
wrdata im3_tran.dat vout vop von iop ion iswitch vswitch
.endc
.end
