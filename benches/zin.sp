tisal zin: differential input impedance from 20 to 200 MHz
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}

* the sense sources carry only the current that enters the tia
iin sn sp dc 0 ac 1
rsrc sp sn 400
vsp sp inp 0
vsn inn sn 0

.control
ac dec 100 20meg 200meg
let zin = mag((v(inp) - v(inn)) / i(vsp))
meas ac zin_peak max zin from=20e6 to=200e6
echo "zin_max_ohm = $&zin_peak"
set wr_singlescale
set wr_vecnames
wrdata zin.dat zin
.endc
.end
