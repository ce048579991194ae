* schematic of the merge case: the pair's side in two devices, the load in a subcircuit
.subckt pair inp out tail vdd vss
xa out inp tail vdd sg13_lv_pmos w=20u l=0.3u ng=2 $ two fingers
xb tail inp out vdd sg13_lv_pmos w=10u
+ l=0.3u
x1 out vss half
.ends pair

.subckt half o vss
xn1 o vss vss vss sg13_lv_nmos w=3u l=2u
xn2 o vss vss vss sg13_lv_nmos w=2u l=2u
xr o n vss rppd w=0.5u l=19u
.ends half
