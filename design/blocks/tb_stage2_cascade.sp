tisal_stage1 driving tisal_stage2 with 0.6 pF loads
.include ../corners/tt.inc
.param vcm=0.50 ibias=50u vqv=0.45
* ss_cold 0.33 33u 0.55, ss_hot 0.41 45u 0.50, ff_cold 0.70 40u 0.40, ff_hot 0.70 55u 0.40
.include ../../circuits/tisal_stage1.sp
.include ../../circuits/tisal_stage2.sp

vdd vdd 0 {vdd}
vcm cmin 0 {vcm}
vin vd 0 dc 0 ac 1
einp inp cmin vd 0 0.5
einn inn cmin vd 0 -0.5
iib1 vdd ib1 {ibias}
iib2 vdd ib2 {ibias}
vvq vq 0 dc {vqv} ac 0
x1 inp inn o1p o1n ib1 vdd 0 tisal_stage1
x2 o1p o1n o2p o2n vq cm2 cm2 ib2 vdd 0 tisal_stage2
c2p o2p 0 0.6p
c2n o2n 0 0.6p

.control
op
let cm2_err_mv = 1000*((v(o2p)+v(o2n))/2-v(vq))
let i_stage1 = @n.x1.xmt.nsg13_lv_pmos[ids]
let i_stage2 = @n.x2.xm5.nsg13_lv_nmos[ids]+@n.x2.xm6.nsg13_lv_nmos[ids]
let i_supply = -i(vdd)
print v(o1p) v(o1n) v(o2p) v(o2n) cm2_err_mv i_stage1 i_stage2 i_supply

ac dec 40 10k 2g
let a = v(o2p)-v(o2n)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a_dc find adb at=10k
meas ac a_1m find adb at=1meg
meas ac a_20m find adb at=20meg
meas ac a_75m find adb at=75meg
meas ac a_200m find adb at=200meg
meas ac a_500m find adb at=500meg
meas ac ph_1m find aph at=1meg
meas ac ph_20m find aph at=20meg
meas ac ph_75m find aph at=75meg
meas ac ph_200m find aph at=200meg
meas ac ph_500m find aph at=500meg

* stage 2 common-mode loop with stage 1 driving o1, T = H/(1-H) as in the stage 2 bench
alter vin ac = 0
alter vvq ac = 1
ac dec 40 1k 2g
let h = v(cm2)/v(vq)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_t_dc_db find tdb at=1k
meas ac cm_ugf when tdb=0 fall=1
meas ac cm_ph_ugf find tph at=cm_ugf
let cm_pm = 180+cm_ph_ugf
print cm_pm
alter vin ac = 1
alter vvq ac = 0

noise v(o2p,o2n) vin dec 1 1meg 1meg 1
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
.end
