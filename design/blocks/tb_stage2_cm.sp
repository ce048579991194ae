tisal_stage2 common-mode loop gain and output common mode against vq
.include ../corners/tt.inc
.param vo1=0.536 ibias=50u vqv=0.45
* ss_cold 0.529 33u 0.55, ff_hot 0.482 55u 0.40
.include ../../circuits/tisal_stage2.sp

vdd vdd 0 {vdd}
vo1p o1p 0 {vo1}
vo1n o1n 0 {vo1}
iib vdd ib {ibias}
vvq vq 0 dc {vqv} ac 1
x2 o1p o1n o2p o2n vq cm2 cm2 ib vdd 0 tisal_stage2
c2p o2p 0 0.6p
c2n o2n 0 0.6p
* 15 uA (5 % of the M5 current at tt) drawn from o2p stands for an M5 to M7 mismatch
iskew o2p 0 0

.control
op
let cm_err_mv = 1000*((v(o2p)+v(o2n))/2-v(vq))
print v(vq) v(o2p) v(o2n) cm_err_mv
alter iskew dc = 15u
op
let cm_err_skew_mv = 1000*((v(o2p)+v(o2n))/2-v(vq))
print v(o2p) v(o2n) cm_err_skew_mv
alter iskew dc = 0

* the only path from vq to cm2 is the amplifier input, so T = H/(1-H)
ac dec 40 1k 2g
let h = v(cm2)/v(vq)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_dc_db find tdb at=1k
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
let pm = 180+ph_ugf
print pm
.endc
.end
