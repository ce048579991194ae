tisal_stage2 differential gain with 0.6 pF loads, inputs at the stage 1 output level
.include ../corners/tt.inc
.param vo1=0.536 ibias=50u vqv=0.45
* ss_cold 0.529 33u 0.55, ff_hot 0.482 55u 0.40
.include ../../circuits/tisal_stage2.sp

vdd vdd 0 {vdd}
vo1 cmin 0 {vo1}
vin vd 0 dc 0 ac 1
eo1p o1p cmin vd 0 0.5
eo1n o1n cmin vd 0 -0.5
iib vdd ib {ibias}
vvq vq 0 {vqv}
x2 o1p o1n o2p o2n vq cm2 cm2 ib vdd 0 tisal_stage2
c2p o2p 0 0.6p
c2n o2n 0 0.6p

.control
op
print v(o2p) v(o2n) v(x2.vb2) i(vdd)
print @n.x2.xm5.nsg13_lv_nmos[ids] @n.x2.xm7.nsg13_lv_pmos[ids]
ac dec 40 10k 5g
let a2 = v(o2p)-v(o2n)
let ph2 = 180/pi*cph(a2)
meas ac a2_dc find vdb(a2) at=10k
meas ac a2_20m find vdb(a2) at=20meg
meas ac a2_75m find vdb(a2) at=75meg
meas ac a2_200m find vdb(a2) at=200meg
meas ac p2_75m find ph2 at=75meg
meas ac f3db when vdb(a2)=a2_dc-3 fall=1
meas ac f0db when vdb(a2)=0 fall=1
meas ac ph_f3db find ph2 at=f3db
.endc
.end
