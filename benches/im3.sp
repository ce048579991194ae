tisal im3: 5 MHz product of two 0.3 mA tones at 40 and 75 MHz
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0

vsup vdd 0 {vdd}
xdut inp inn inp inn coutp coutn outp outn cm cm cm2 cm2 0 0 nb vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}

* stage 3 output current through sense sources
vsop coutp outp 0
vson coutn outn 0

* two tones and the ac probe share the 400 ohm source
iac inn inp dc 0 ac 1
itone1 inn inp dc 0 sin(0 0.3m 40meg)
itone2 inn inp dc 0 sin(0 0.3m 75meg)
rsrc inp inn 400

.options method=gear
.control
ac lin 1 5meg 5meg
let zt5 = v(outp) - v(outn)
let zt5_re = real(zt5)
let zt5_im = imag(zt5)
set wr_singlescale
set wr_vecnames
wrdata im3_ac.dat zt5_re zt5_im

* fft window from 300 to 700 ns: two periods of 5 MHz
* a 0.1 ns step moves the product by 0.04 dB at most against 0.05 ns
tran 0.1n 700n 280n 0.1n
let vout = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
let iop = i(vsop)
let ion = i(vson)
wrdata im3_tran.dat vout vop von iop ion
.endc
.end
