.subckt tisal_stage3 o2p o2n outp outn cmi vq ib vsop vson vdd vss

* nmos output, driven directly
* sources return on their own pins, joined to vss outside the core, so the
* quiescent current can be read on the extracted core
xmnp outp o2p vsop vss sg13_lv_nmos w=494u l=0.13u ng=76 $ gm/id 18.5 at 1.5 ma, vdsat 0.12 v at ss_cold peak
xmnn outn o2n vson vss sg13_lv_nmos w=494u l=0.13u ng=76

* pmos output through crossed mirror
xm9n gpp o2n vss vss sg13_lv_nmos w=32.5u l=0.13u ng=5 $ output unit, 1/15 width
xm11n gpp gpp vdd vdd sg13_lv_pmos w=12.6u l=0.13u ng=2 $ mirror diode, gm/id 10
xmpp outp gpp vdd vdd sg13_lv_pmos w=126u l=0.13u ng=20 $ 10x mirror, 1.2 ma
xm9p gpn o2p vss vss sg13_lv_nmos w=32.5u l=0.13u ng=5
xm11p gpn gpn vdd vdd sg13_lv_pmos w=12.6u l=0.13u ng=2
xmpn outn gpn vdd vdd sg13_lv_pmos w=126u l=0.13u ng=20

* common-mode correction
xm13p outp cmi vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4 $ 0.3 ma, gm/id 8
xm13n outn cmi vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4

* quiescent replica
xmr ib ib vss vss sg13_lv_nmos w=13u l=0.13u ng=2 $ 2 of 76 output fingers
xrq ib vq vss rppd w=1u l=38u b=0 $ vq filter
xcq vq vss cap_cmim w=20u l=20u $ 0.6 pf

* The replica sees vds = vgs while the outputs sit at vcm, which falls at low
* supply. This branch steals more of ib at high supply to hold the quiescent
* current flat over corners.
xmps ps ps vdd vdd sg13_lv_pmos w=2u l=0.2u $ supply tracking diode
xrs ps ns vss rppd w=1u l=46u b=0 $ 12 kohm
xmns ns ns vss vss sg13_lv_nmos w=4u l=0.13u
xmnm ib ns vss vss sg13_lv_nmos w=4u l=0.13u $ steals 14 ua at tt
.ends tisal_stage3
