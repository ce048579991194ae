tisal_stage3 two-tone intermodulation and input capacitance with its load
.include ../corners/tt.inc
.include ../../circuits/tisal_stage3.sp
.include ../../circuits/tisal_cmfb.sp
.param vcm=0.50
.param a40=1m a75=1m
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ibs 0 ibs 50u
ibc 0 ibc 50u

* two tones, differential around vq
vt1 t1 0 dc 0 ac 1 sin(0 {a40} 40meg)
vt2 t2 0 dc 0 sin(0 {a75} 75meg)
eo2p g2p 0 vol='v(vq) + 0.5*(v(t1) + v(t2))'
eo2n g2n 0 vol='v(vq) - 0.5*(v(t1) + v(t2))'
vgp g2p o2p 0
vgn g2n o2n 0

x3 o2p o2n outp outn cm vq ibs 0 0 vdd 0 tisal_stage3
xc outp outn vcm cm ibc vdd 0 tisal_cmfb

* load currents read in series sources
vmp outp lp 0
vmn outn ln 0
rfp lp vcm 1k
rfn ln vcm 1k
cfp lp vgp 9p
cfn ln vgn 9p
rinp vgp 0 20
rinn vgn 0 20
clp lp 0 2p
cln ln 0 2p
rl lp ln 10k

.control

* o2 gate capacitance per side, miller included
ac lin 1 100meg 100meg
let cgate = imag(i(vgp))/(2*pi*100e6*0.5)
let av = abs(v(outp)/v(o2p))
print cgate av

* size each tone for 0.28 mA peak in the load
ac lin 36 40meg 75meg
let il = abs(i(vmp) - i(vmn))/2
let amp40 = 0.28e-3/il[0]
let amp75 = 0.28e-3/il[35]
print amp40 amp75
alter vt1 sin = [ 0 $&amp40 40meg ]
alter vt2 sin = [ 0 $&amp75 75meg ]

save i(vmp) i(vmn) v(outp) @n.x3.xmnp.nsg13_lv_nmos[ids]
tran 20p 700n 300n
meas tran ipk max i(vmp) from=500n to=700n
meas tran vmin min v(outp) from=500n to=700n
meas tran vmax max v(outp) from=500n to=700n
meas tran inpk max @n.x3.xmnp.nsg13_lv_nmos[ids] from=500n to=700n

* one period of 5 MHz on a uniform grid
linearize i(vmp) i(vmn)
let idiff = (i(vmp) - i(vmn))/2
let w = 2*pi*time
let win = time ge 500n
let nwin = mean(win)
let x = win*idiff/nwin
let p5 = 2*sqrt(mean(x*cos(w*5e6))^2 + mean(x*sin(w*5e6))^2)
let p40 = 2*sqrt(mean(x*cos(w*40e6))^2 + mean(x*sin(w*40e6))^2)
let p75 = 2*sqrt(mean(x*cos(w*75e6))^2 + mean(x*sin(w*75e6))^2)
let p110 = 2*sqrt(mean(x*cos(w*110e6))^2 + mean(x*sin(w*110e6))^2)
let r3_dbc = db(p5/p40)
let r3_110_dbc = db(p110/p75)
print p40 p75 p5 p110 r3_dbc r3_110_dbc
.endc
.end
