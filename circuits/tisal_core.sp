.subckt tisal_core inp inn outp outn cmo cmi cm2o cm2i vsop vson vcm ibn ibp vdd vss

* bias distribution
* ibn is sunk by the bias block; the diode and its copies sit beside the stages
xmbd ibn ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmb1 ib1 ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmb2 ib2 ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmb4 ib4 ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* three stages, no miller capacitor
x1 inp inn o1p o1n ib1 vdd vss tisal_stage1
x2 o1p o1n o2p o2n vq cm2o cm2i ib2 vdd vss tisal_stage2
x3 o2p o2n outp outn cmi vq ibp vsop vson vdd vss tisal_stage3

* output common mode
x4 outp outn vcm cmo ib4 vdd vss tisal_cmfb

.ends tisal_core
