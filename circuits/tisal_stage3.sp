.subckt tisal_stage3 o2p o2n outp outn cmi vq ib vsop vson vdd vss

* nmos output, driven directly
* sources return on their own pins, joined to vss outside the core, so the
* quiescent current can be read on the extracted core
* the density is set for vq: at 6.8 uA/um vq stays near 0.38 V at ff_hot,
* which the stage 2 transconductors need under their drains
xmnp outp o2p vsop vss sg13_lv_nmos w=247u l=0.13u ng=38 $ 1.7 mA, gm/id 14.5, 6.5 um fingers
xmnn outn o2n vson vss sg13_lv_nmos w=247u l=0.13u ng=38

* pmos output through crossed mirror
xm9n gpp o2n vss vss sg13_lv_nmos w=13u l=0.13u ng=2 $ 2 of 38 output fingers
xm11n gpp gpp vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=2 $ mirror diode, gm/id 10
xmpp outp gpp vdd vdd sg13_lv_pmos w=100.8u l=0.13u ng=24 $ 12x mirror, 1.1 mA
xm9p gpn o2p vss vss sg13_lv_nmos w=13u l=0.13u ng=2
xm11p gpn gpn vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=2
xmpn outn gpn vdd vdd sg13_lv_pmos w=100.8u l=0.13u ng=24

* common-mode correction
xm13p outp cmi vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4 $ 0.6 ma, gm/id 6
xm13n outn cmi vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4

* replica current, four times ib
* long mirrors, so that the ratio does not rest on 0.13 um matching
xmi ib ib vss vss sg13_lv_nmos w=20u l=2u ng=2 $ 54 ua, gm/id 10
xmk pr ib vss vss sg13_lv_nmos w=20u l=2u ng=2
xmpd pr pr vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ gm/id 7
xmpr rp pr vdd vdd sg13_lv_pmos w=160u l=2u ng=16 $ 4x, 0.23 ma

* quiescent replica
* four single output fingers, drawn inside the output rows; their threshold
* spread sets most of the quiescent current spread, so they run at four
* times ib
xmr1 rp rp vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 $ 4 of 38 output fingers
xmr2 rp rp vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1
xmr3 rp rp vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1
xmr4 rp rp vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1
xrq rp vq vss rppd w=1u l=38u b=0 $ vq filter
xcq vq vss cap_cmim w=20u l=20u $ 0.6 pf

* The replica sees vds = vgs while the outputs sit at vcm, which falls at low
* supply. This branch steals more of the replica current at high supply to
* hold the quiescent current flat over corners.
xmps ps ps vdd vdd sg13_lv_pmos w=2u l=0.2u $ supply tracking diode
xrs ps ns vss rppd w=1u l=46u b=0 $ 12 kohm
xmns ns ns vss vss sg13_lv_nmos w=5u l=2u
xmnm rp ns vss vss sg13_lv_nmos w=20u l=2u ng=4 $ 4x, steals 68 ua at tt
.ends tisal_stage3
