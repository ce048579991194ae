tisal mode_switch: output amplitude after nb toggles to narrow band and back
.include circuits/tisal.sp
.include benches/parts.sp

* toggle times and the 25 us record, which measure/post_mode_switch.py holds too
.param t_narrow = 1u
.param t_wide = 13u
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
iin inn inp dc 0 sin(0 0.1m 1meg)
rsrc inp inn 400

* nb from the 1.2 V domain through 1 kohm, as mode_pin, with 1 ns edges
vnb drive 0 pwl(0 0 {t_narrow} 0 {t_narrow + 1n} {vdd} {t_wide} {vdd} {t_wide + 1n} 0)
rnb drive nb 1k
xgn gn 0 mode_pin level={gn * vdd}

.options method=gear
.control
save outp outn
tran 10n 25u 0 10n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata mode_switch.dat vout
.endc
.end
