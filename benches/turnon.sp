tisal turnon: differential output amplitude after a 100 ns supply ramp
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 pwl(0 0 100n {vdd})
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 sin(0 0.1m 1meg)
rsrc inp inn 400

.options method=gear reltol=1e-4
.control
save outp outn
tran 20n 20u 0 20n uic
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata turnon.dat vout
.endc
.end
