tisal ac: transimpedance at 1 MHz and -3 dB bandwidth
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}

* mixer stand-in: current into inp, out of inn, 400 ohm across
iin inn inp dc 0 ac 1
rsrc inp inn 400

.control
ac dec 40 100k 1g
let zt = db(v(outp) - v(outn))
meas ac zt_1m find zt at=1e6
let edge = zt_1m - 3
meas ac f_3db when zt=edge fall=1
let bw_mhz = f_3db / 1e6
echo "zt_dbohm = $&zt_1m"
echo "bw_mhz = $&bw_mhz"
set wr_singlescale
set wr_vecnames
wrdata zt.dat zt
.endc
.end
