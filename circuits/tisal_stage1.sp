.subckt tisal_stage1 inp inn o1p o1n ib vdd vss

* bias mirrors
xmnb ib ib vss vss sg13_lv_nmos w=15u l=2u ng=3 $ 50 uA, gm/id 9.5
xmnm pb ib vss vss sg13_lv_nmos w=15u l=2u ng=3
xmpd pb pb vdd vdd sg13_lv_pmos w=200u l=1u ng=10 $ same finger as tail

* tail
* 31 fingers per diode finger give 1.6 mA, because the nmos mirror output at 0.77 V
* runs 4 % above its diode
xmt cs pb vdd vdd sg13_lv_pmos w=6200u l=1u ng=310 $ 1.6 mA, gm/id 18, vdsat 0.1 V at ss_cold

* input pair
xm1a o1p inp cs cs sg13_lv_pmos w=900u l=0.3u ng=90 $ 0.46 uA/um, area for 1/f, low vsg for the tail, 10 um fingers to keep the extracted device count down
xm1b o1p inp cs cs sg13_lv_pmos w=900u l=0.3u ng=90
xm2a o1n inn cs cs sg13_lv_pmos w=900u l=0.3u ng=90
xm2b o1n inn cs cs sg13_lv_pmos w=900u l=0.3u ng=90

* degenerated loads
xm3 o1p g3 s3 vss sg13_lv_nmos w=240u l=0.5u ng=24 $ gm/id 15
xm4 o1n g4 s4 vss sg13_lv_nmos w=240u l=0.5u ng=24
* the drop is kept near 0.1 V, because the stage 2 replica repeats it under
* its drain, which sits at vq, 0.38 V at ff_hot
xrd3 s3 vss vss rppd w=8.4u l=3.8u b=0 $ 125 ohm, 0.1 V drop
xrd4 s4 vss vss rppd w=8.4u l=3.8u b=0

* local common mode
xrb1p o1p cm1 vss rppd w=1u l=38.4u b=0 $ 10 kohm
xrb1n o1n cm1 vss rppd w=1u l=38.4u b=0

* rc cc zero
* zero near 200 MHz. Above it the load turns into rc in parallel with a
* degenerated diode, and rc sets that shelf. A lower rc puts the crossover
* below 320 MHz, where the phase is flat.
xrc3 g3 cm1 vss rppd w=4u l=1.12u b=0 $ 90 ohm
xrc4 g4 cm1 vss rppd w=4u l=1.12u b=0
xcc3a g3 o1p cap_cmim w=54.77u l=54.77u $ 2 x 4.5 pF, bottom plates on o1p
xcc3b g3 o1p cap_cmim w=54.77u l=54.77u
xcc4a g4 o1n cap_cmim w=54.77u l=54.77u
xcc4b g4 o1n cap_cmim w=54.77u l=54.77u
.ends tisal_stage1
