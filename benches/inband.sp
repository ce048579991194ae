tisal inband: 5 MHz product of two 0.1 mA tones at 6 and 7 MHz, gn low and then high
.include circuits/tisal.sp
.include benches/parts.sp

* windows, toggle and record, which measure/post_inband.py holds too
* gn is driven here, low and then high, so that both parts see the same
* mismatch draw; a gn parameter has no effect on this deck
* The cell's turn-on kicks the bias block and vcm dips by about 20 mV, so the
* product takes up to 5 us after the toggle to come within 0.1 dB of its
* final value (ss_cold), where a change of nb settles in 0.5 us.
.param t_low = 0.5u
.param t_toggle = 1.5u
.param t_high = 6.5u
.param window = 1u
.param nb = 0
.csparam saved = {t_low - 20n}
.csparam stop = {t_high + window}

vsup vdd 0 {vdd}
xdut inp inn inp inn outp outn outp outn cm cm cm2 cm2 0 0 nb gn vdd 0 tisal_open
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}

* gn from the 1.2 V domain through 1 kohm, as mode_pin, with a 1 ns edge
vgn drive 0 pwl(0 0 {t_toggle} 0 {t_toggle + 1n} {vdd})
rgn drive gn 1k

* two tones across the 400 ohm source
itone1 inn inp dc 0 sin(0 0.1m 6meg)
itone2 inn inp dc 0 sin(0 0.1m 7meg)
rsrc inp inn 400

.options method=gear
.control
save outp outn gn
* the record starts early, since ngspice writes no point exactly at its start
* a 2 ns step moves im3 by 0.02 dB at most against 0.25 ns (tt)
tran 2n $&stop $&saved 2n
let vout = v(outp) - v(outn)
let vgn = v(gn)
set wr_singlescale
set wr_vecnames
wrdata inband.dat vout vgn
.endc
.end
