tisal_stage3 transconductance, mirror pole and output resistance
.include ../corners/tt.inc
.include ../../circuits/tisal_stage3.sp
.include ../../circuits/tisal_cmfb.sp
.param vcm=0.50

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ibs 0 ibs 50u
ibc 0 ibc 50u

* differential drive around vq
vd d 0 dc 0 ac 1
eo2p o2p 0 vol='v(vq) + 0.5*v(d)'
eo2n o2n 0 vol='v(vq) - 0.5*v(d)'

x3 o2p o2n outp outn cm vq ibs 0 0 vdd 0 tisal_stage3
xc outp outn vcm cm ibc vdd 0 tisal_cmfb

* outputs held at vcm, currents read in the sources
vop outp 0 dc {vcm} ac 0
von outn 0 dc {vcm} ac 0

.control
op
ac dec 40 1meg 10g
let gm = i(vop) - i(von)
let gmag = abs(gm)
meas ac gm_10m find gmag at=10meg
meas ac gm_100m find gmag at=100meg
meas ac gm_300m find gmag at=300meg
let gp = abs(v(x3.gpp))
let gp3 = gp[0]/sqrt(2)
meas ac f_mirror when gp=gp3
let ph = 180/pi*cph(-gm)
meas ac ph_300m find ph at=300meg

* output resistance, drive off, outputs driven differentially
alter vd ac=0
alter vop ac=0.5
alter von ac=-0.5
ac dec 10 1k 10meg
let rout = 0.5/(-i(vop))
let rmag = abs(rout)
meas ac rout_side find rmag at=10k
.endc
.end
