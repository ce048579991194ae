.subckt tisal_bias ibn ibg ibp vcm vdd vss

* beta multiplier
xmp1 nc pg vdd vdd sg13_lv_pmos w=10u l=2u $ unit, 5 uA
xmp2 pg pg vdd vdd sg13_lv_pmos w=10u l=2u $ unit, 5 uA
* the cascode gates sit one diode above the unit's gate, so every nmos unit
* runs at vds = vgs, the wide side and the outputs included
xmcd nc nc ng vss sg13_lv_nmos w=10u l=1u $ cascode unit as a diode
xmnd ng ng vss vss sg13_lv_nmos w=10u l=2u $ gm/id 18, 5 uA
xmc2 pg nc x2 vss sg13_lv_nmos w=40u l=1u ng=4 $ cascode, wide side
xmn2 x2 ng rs vss sg13_lv_nmos w=40u l=2u ng=4 $ beta ratio 4
xrs rs vss vss rppd w=1u l=43.5u b=0 $ 11.3 kohm
xcpg pg vdd cap_cmim w=20u l=20u $ rail to vdd
xcng ng vss cap_cmim w=20u l=20u $ rail to vss
xcnc nc vss cap_cmim w=20u l=20u $ rail to vss

* start-up
xms1 st vss vdd vdd sg13_lv_pmos w=0.5u l=100u $ weak pull-up
xms2 st ng vss vss sg13_lv_nmos w=2u l=1u $ running sense
xms3 pg st nc vss sg13_lv_nmos w=2u l=0.5u $ kick into nc

* ibn output
* the gates sit behind rc filters to vss, the gate current is zero
xrfn ng ngo vss rppd w=0.5u l=48.6u b=3 $ 100 kohm
xcfn ngo vss cap_cmim w=30u l=30u $ 1.35 pf
xrfc nc nco vss rppd w=0.5u l=48.6u b=3 $ 100 kohm
xcfc nco vss cap_cmim w=30u l=30u $ 1.35 pf
xmco ibn nco xo vss sg13_lv_nmos w=100u l=1u ng=10 $ cascode, 10 units
xmno xo ngo vss vss sg13_lv_nmos w=100u l=2u ng=10 $ 50 uA sink

* ibg output, the negative-conductance cell's tail
* nine tenths constant-gm and one tenth vgs over r, whose current falls with
* temperature: the cell's gm runs about 5 % higher at 85 C than at -40 C on
* the constant-gm current alone
xmcg ibg nco xg vss sg13_lv_nmos w=90u l=1u ng=9
xmng xg ngo vss vss sg13_lv_nmos w=90u l=2u ng=9
xmpf nf pv vdd vdd sg13_lv_pmos w=10u l=2u $ 5 uA
xmnf nf nf vss vss sg13_lv_nmos w=10u l=2u
xmnh ibg nf vss vss sg13_lv_nmos w=10u l=2u

* vgs over r
* xm1v holds its own vgs across xrv, and xm2v supplies the resistor current
xmpb vb pg vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 uA bias
xm1v vb va vss vss sg13_lv_nmos w=10u l=2u $ gm/id 15, 10 uA
xm2v pv vb va vss sg13_lv_nmos w=20u l=1u ng=2 $ follower, wide
xrv va vss vss rppd w=1u l=116.4u b=0 $ 30 kohm
xcb vb vss cap_cmim w=20u l=20u $ loop compensation
xmpv pv pv vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 9.7 uA diode
xcpv pv vdd cap_cmim w=20u l=20u $ rail to vdd

* ibp output
* ss_hot is the lowest corner of this current, so tt is set 7 % above 50 uA
xmpo ibp pv vdd vdd sg13_lv_pmos w=110u l=2u ng=11 $ 53.5 uA source

* vcm replica
xra vdd vs vss rppd w=1u l=72u b=0 $ tail allowance 0.19 v
xmrep vr vr vs vs sg13_lv_pmos w=21.75u l=0.3u ng=3 $ input pair density at tt, 0.47 uA/um: vsg within 2 mv of the pair at five corners
xmcr vr nco xr vss sg13_lv_nmos w=15u l=1u ng=2 $ cascode, 1.5 units: splits the room under vr between it (ss_hot) and xmnr (ff_hot)
xmnr xr ngo vss vss sg13_lv_nmos w=20u l=2u ng=2 $ 10 uA sink

* vcm filter
xrf vr vcm vss rppd w=0.5u l=51.5u b=11 $ 318 kohm
xcf vcm vss cap_cmim w=57.7u l=57.7u $ 5 pf, 100 khz
.ends tisal_bias
