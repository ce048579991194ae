* pair, extracted by Magic
.subckt pair inp out tail vdd vss
X0 out inp tail vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X1 tail inp out vdd sg13_lv_pmos ad=1p pd=6u as=3.4p ps=20.68u w=10u l=0.3u pre_layout=0
X2 out inp tail vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.3p ps=8u w=10u l=0.3u pre_layout=0
X3 tail tail tail vdd sg13_lv_pmos ad=1.2p pd=7u as=1.2p ps=7u w=10u l=0.3u pre_layout=0
X4 out vss vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=2u pre_layout=0
X5 out vss vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=2u l=2u pre_layout=0
X6 net_1 out vss rppd l=19.335u w=0.5u
X7 out tail cap_cmim l=54.77u w=54.77u
Rfloat0 net_2 0 1e15
Cw0 inp out 3.45038e-14
Cw1 out vss 2.9013e-16
.ends pair
