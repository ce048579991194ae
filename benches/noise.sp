tisal noise: input-referred noise current at 1 MHz
.include circuits/tisal.sp
.include benches/parts.sp

.param nb = 0
.param gn = 0

vsup vdd 0 {vdd}
xdut inp inn outp outn nb gn vdd 0 tisal
xload outp outn 0 next_stage
xnb nb 0 mode_pin level={nb * vdd}
xgn gn 0 mode_pin level={gn * vdd}
iin inn inp dc 0 ac 1
rsrc inp inn 400

.control
noise v(outp, outn) iin lin 1 1meg 1meg 1
setplot noise1
let in_pa = inoise_spectrum * 1e12
echo "in_pa = $&in_pa"
print all > noise_parts.txt

* spectrum for the datasheet, after the 1 MHz figures
* the one-point run above makes no integrated plot, so this spectrum is noise2
noise v(outp, outn) iin dec 10 10k 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
