tisal_stage1 differential gain, output impedance and noise, loaded by tisal_stage2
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
vvq vq 0 {vqv}
x1 inp inn o1p o1n ib1 vdd 0 tisal_stage1
x2 o1p o1n o2p o2n vq cm2 cm2 ib2 vdd 0 tisal_stage2
c2p o2p 0 0.6p
c2n o2n 0 0.6p
iz o1n o1p dc 0 ac 0

.control
op
print v(o1p) v(o1n) v(x1.cs) @n.x1.xmt.nsg13_lv_pmos[ids]
ac dec 20 10k 2g
let a1 = v(o1p)-v(o1n)
meas ac a1_dc find vdb(a1) at=10k
meas ac a1_1m find vdb(a1) at=1meg
meas ac a1_20m find vdb(a1) at=20meg
meas ac a1_75m find vdb(a1) at=75meg
meas ac a1_200m find vdb(a1) at=200meg
meas ac a1_500m find vdb(a1) at=500meg
meas ac f3db when vdb(a1)=a1_dc-3 fall=1

* differential output impedance, 1 A into o1p and out of o1n
alter vin ac = 0
alter iz ac = 1
ac dec 20 10k 2g
let z1 = mag(v(o1p)-v(o1n))
meas ac z1_dc find z1 at=10k
meas ac z1_20m find z1 at=20meg
meas ac z1_200m find z1 at=200meg
meas ac z1_1g find z1 at=1g
alter vin ac = 1
alter iz ac = 0

noise v(o1p,o1n) vin dec 1 1meg 1meg 1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let pair_thermal = 0
let pair_flicker = 0
foreach d xm1a xm1b xm2a xm2b
  let pair_thermal = pair_thermal + onoise_n.x1.{$d}.nsg13_lv_pmos_idid^2 + onoise_n.x1.{$d}.nsg13_lv_pmos_igig^2
  let pair_flicker = pair_flicker + onoise_n.x1.{$d}.nsg13_lv_pmos_flicker^2
end
let loads = onoise_n.x1.xm3.nsg13_lv_nmos^2 + onoise_n.x1.xm4.nsg13_lv_nmos^2
let rdeg = onoise_n.x1.xrd3.nr1^2 + onoise_n.x1.xrd4.nr1^2
let rc = onoise_n.x1.xrc3.nr1^2 + onoise_n.x1.xrc4.nr1^2
let rb1 = onoise_n.x1.xrb1p.nr1^2 + onoise_n.x1.xrb1n.nr1^2
let tail = onoise_n.x1.xmt.nsg13_lv_pmos^2
let en_nv = inoise_spectrum*1e9
let pair_thermal_nv = sqrt(pair_thermal/gain2)*1e9
let pair_flicker_nv = sqrt(pair_flicker/gain2)*1e9
let loads_nv = sqrt(loads/gain2)*1e9
let rdeg_nv = sqrt(rdeg/gain2)*1e9
let rc_nv = sqrt(rc/gain2)*1e9
let rb1_nv = sqrt(rb1/gain2)*1e9
let tail_nv = sqrt(tail/gain2)*1e9
print en_nv pair_thermal_nv pair_flicker_nv loads_nv rdeg_nv rc_nv rb1_nv tail_nv
.endc
.end
