tisal_cmfb common-mode loop gain, broken between cmo and cmi
.include ../corners/tt.inc
.include ../../circuits/tisal_stage3.sp
.include ../../circuits/tisal_cmfb.sp
.param vcm=0.50

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ibs 0 ibs 50u
ibc 0 ibc 50u

eo2p o2p 0 vq 0 1
eo2n o2n 0 vq 0 1

x3 o2p o2n outp outn cmi vq ibs 0 0 vdd 0 tisal_stage3
xc outp outn vcm cmo ibc vdd 0 tisal_cmfb

* cmi is a gate, so a series source breaks the loop with negligible error
vbrk cmi cmo dc 0 ac 1

* feedback network in common mode, floating source
rfp outp vgp 1k
rfn outn vgn 1k
cfp outp vgp 9p
cfn outn vgn 9p
rinp vgp cinp 20
rinn vgn cinn 20
cinp1 cinp 0 20p
cinn1 cinn 0 20p
clp outp 0 2p
cln outn 0 2p
rl outp outn 10k

.control
op
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
print v(cmo) cm_err
ac dec 40 1k 3g
let t = -v(cmo)/v(cmi)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1k
meas ac ph0 find tph at=1k
meas ac f_c when tdb=0
meas ac ph_c find tph when tdb=0
let pm = 180 + ph_c
print pm
.endc
.end
