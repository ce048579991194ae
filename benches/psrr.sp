tisal psrr: supply ripple to the differential output
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 dc {vdd} ac 1
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 ac 0
rsrc inp inn 400

.control
ac dec 40 100k 100meg
let rej = -db(v(outp) - v(outn))
meas ac rej_1m find rej at=1e6
meas ac rej_48m find rej at=48e6
echo "psrr_1m_db = $&rej_1m"
echo "psrr_48m_db = $&rej_48m"
.endc
.end
