.subckt tisal_feedback inp inn outp outn nb vdd vss

* rf, 1.0 kohm a side: 15.1 um / 4 um at 260 ohm/sq plus heads
* wide body keeps the voltage coefficient low, it carries the full output swing
xrfp outp inp vss rppd w=4u l=15.1u b=0
xrfn outn inn vss rppd w=4u l=15.1u b=0

* cf, 9 pF a side: pole at 17.7 MHz with rf
* two plates a side, since one mim device may cover at most 5625 um2 (mim.g)
xcfp1 outp inp cap_cmim w=54.73u l=54.73u
xcfp2 outp inp cap_cmim w=54.73u l=54.73u
xcfn1 outn inn cap_cmim w=54.73u l=54.73u
xcfn2 outn inn cap_cmim w=54.73u l=54.73u

* rin, 50 ohm: zero with cin near 160 MHz, below the loop crossover. Its
* real part leads the feedback factor there: against 40 ohm it adds 2.3 deg
* of differential margin at ff_hot and 2 deg with nb high; at 60 ohm the
* crossover at ff_cold reaches 330 MHz and the margin there falls.
xrinp inp vgp vss rppd w=10u l=1.65u b=0
xrinn inn vgn vss rppd w=10u l=1.65u b=0

* cin, 20 pF a side as three 6.7 pF plates within mim.g
xcinp1 vgp vss cap_cmim w=66.63u l=66.63u
xcinp2 vgp vss cap_cmim w=66.63u l=66.63u
xcinp3 vgp vss cap_cmim w=66.63u l=66.63u
xcinn1 vgn vss cap_cmim w=66.63u l=66.63u
xcinn2 vgn vss cap_cmim w=66.63u l=66.63u
xcinn3 vgn vss cap_cmim w=66.63u l=66.63u

* cd across the two cin nodes, so that it counts for the differential loop
* and not for the common mode: 52 pF of cin to ground instead took the
* common-mode margin at ff_hot from 70 to 47 deg, through Rf. With the gn
* cell's capacitance on the virtual grounds, cin alone left pm_dm_narrow at
* 49.7 deg at ff_cold, so nb adds 16 pF, as two 32 pF halves that meet at a
* switch held at ground. In the wide setting its susceptance at 5 MHz would
* take the gn setting's in-band IM3 gain from 6.4 to 4.8 dB at tt, so only
* 2 pF stays on there, for 2.6 deg of pm_dm_gn at ff_hot at a cost of 0.2 dB.
* each pair of plates has its bottom plates on opposite sides
xcfp vgp vgn cap_cmim w=25.8u l=25.8u
xcfn vgn vgp cap_cmim w=25.8u l=25.8u
xcdp1 vgp mp cap_cmim w=73.03u l=73.03u
xcdp2 vgp mp cap_cmim w=73.03u l=73.03u
xcdp3 vgp mp cap_cmim w=73.03u l=73.03u
xcdp4 vgp mp cap_cmim w=73.03u l=73.03u
xcdn1 vgn mn cap_cmim w=73.03u l=73.03u
xcdn2 vgn mn cap_cmim w=73.03u l=73.03u
xcdn3 vgn mn cap_cmim w=73.03u l=73.03u
xcdn4 vgn mn cap_cmim w=73.03u l=73.03u
xswd mp nbg mn vss sg13_lv_nmos w=40u l=0.13u ng=4
xrdp mp vss vss rhigh w=0.5u l=100u b=0 $ holds the switch at ground while it is off
xrdn mn vss vss rhigh w=0.5u l=100u b=0

* narrow band: cx joins cf through rx and the switch when nb is high
* cx, 40 pF a side as five 8 pF plates of 5,333 um2: rf (cf + cx) puts the
* pole near 3.2 MHz, -3 dB from 2.76 MHz (ss_hot) to 3.81 MHz (ff_cold)
xcxp1 outp xp cap_cmim w=73.03u l=73.03u
xcxp2 outp xp cap_cmim w=73.03u l=73.03u
xcxp3 outp xp cap_cmim w=73.03u l=73.03u
xcxp4 outp xp cap_cmim w=73.03u l=73.03u
xcxp5 outp xp cap_cmim w=73.03u l=73.03u
xcxn1 outn xn cap_cmim w=73.03u l=73.03u
xcxn2 outn xn cap_cmim w=73.03u l=73.03u
xcxn3 outn xn cap_cmim w=73.03u l=73.03u
xcxn4 outn xn cap_cmim w=73.03u l=73.03u
xcxn5 outn xn cap_cmim w=73.03u l=73.03u

* rx, 245 ohm: with the switch about 280 ohm, zero near 14 MHz. The branch
* is nearly a resistor at the loop crossover and takes 5 to 7 deg of margin
* at the fast corners, less as rx grows; a larger rx raises the rejection
* floor, 2 (rf || rx) above the zero, and pulls the -3 dB point down.
xrxp xp sp vss rppd w=4u l=3.5u b=0
xrxn xn sn vss rppd w=4u l=3.5u b=0

* switch at the virtual-ground end, where its terminals stay near the input
* common mode. 0.5 um long: at 0.13 um the threshold leaves about 40 mV of
* overdrive at ss_cold and the on-resistance follows the blockers. 160 um
* gives 33 ohm and 0.21 V of overdrive at ss_cold, 38 ohm at ss_hot, and
* 0.37 pF of gate capacitance on each virtual ground.
xswp sp nbg inp vss sg13_lv_nmos w=160u l=0.5u ng=16
xswn sn nbg inn vss sg13_lv_nmos w=160u l=0.5u ng=16

* holds the cx node at the input's dc level while the switch is off
* 100 um / 0.5 um of rhigh: 204 kohm at bcs
xrhp sp inp vss rhigh w=0.5u l=100u b=0
xrhn sn inn vss rhigh w=0.5u l=100u b=0

* nb buffer: the second inverter drives both switch gates, about 1 pF
xmb1n nbb nb vss vss sg13_lv_nmos w=1u l=0.13u
xmb1p nbb nb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmb2n nbg nbb vss vss sg13_lv_nmos w=4u l=0.13u
xmb2p nbg nbb vdd vdd sg13_lv_pmos w=8u l=0.13u

.ends tisal_feedback
