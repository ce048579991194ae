.subckt tisal_stage2 o1p o1n o2p o2n vq cms cma ib vdd vss

* transconductors
* 9/24 replica of the stage 1 load with 24/9 of its degeneration, so the
* current follows the stage 1 tail
xm5 o2p o1p s5 vss sg13_lv_nmos w=90u l=0.5u ng=9 $ 0.3 mA
xm6 o2n o1n s6 vss sg13_lv_nmos w=90u l=0.5u ng=9
xrd5 s5 vss vss rppd w=3.15u l=3.8u b=0 $ 333 ohm
xrd6 s6 vss vss rppd w=3.15u l=3.8u b=0

* ac-coupled loads
xm7 o2p g7 vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 $ gm/id 8
xm8 o2n g8 vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8

* rz cz doublet
* pole near 1 GHz, below it the pmos gm fades out. With the pole at 530 MHz
* the pmos lifted the loop gain above 300 MHz and flattened it through the
* crossover.
xrz7 g7 vb2 vss rppd w=2u l=1.65u b=0 $ 250 ohm
xrz8 g8 vb2 vss rppd w=2u l=1.65u b=0
xcz7 g7 o1p cap_cmim w=20u l=20u $ 0.6 pF, bottom plate on o1p
xcz8 g8 o1n cap_cmim w=20u l=20u

* common-mode sense
xrb2p o2p cms vss rppd w=0.5u l=116u b=0 $ 60 kohm
xrb2n o2n cms vss rppd w=0.5u l=116u b=0

* common-mode amplifier
* cms and cma are joined outside the core, where the loop bench breaks them
* cma high pulls vb2 high and the pmos current down; vb2 integrates on ccm and
* both cz, so this node carries the dominant pole of the common-mode loop
xmnb ib ib vss vss sg13_lv_nmos w=99u l=2u ng=33 $ 50 uA, 3 um fingers as in xmct
xmct ct ib vss vss sg13_lv_nmos w=3u l=2u ng=1 $ 1.5 uA tail, crossover 2.5 to 4.8 MHz on ccm
xmca da cma ct vss sg13_lv_nmos w=6u l=2u ng=3 $ weak inversion; 2 um fingers share the room under da between it (ss_hot) and the tail (ff_hot)
xmcb vb2 vq ct vss sg13_lv_nmos w=6u l=2u ng=3
xmpa da da vdd vdd sg13_lv_pmos w=0.54u l=2u ng=1 $ vsg near m7; a longer mirror brings its pole down to the crossover
xmpb vb2 da vdd vdd sg13_lv_pmos w=0.54u l=2u ng=1
* ccm against both cz sets how much supply ripple reaches the m7 and m8 gates
xccm1 vb2 vdd cap_cmim w=51.64u l=51.64u $ 3 x 4 pF
xccm2 vb2 vdd cap_cmim w=51.64u l=51.64u
xccm3 vb2 vdd cap_cmim w=51.64u l=51.64u

* start-up
* ccm holds vb2 at vdd while the supply ramps, leaving the pmos loads off and
* o2 at 0 V, so xmsp pulls vb2 down while the o2 common mode is low, far faster
* than the integrator can; xmsd lets go 70 to 130 mV below vq and holds st
* within 20 mV of vss in operation
xmsu st vss vdd vdd sg13_lv_pmos w=0.45u l=90u $ 0.1 to 0.35 uA pull-up, wide enough for a via on each end
xmsd st cms vss vss sg13_lv_nmos w=1u l=0.13u $ stage 3 replica length, tracks vq
xmsp vb2 st vss vss sg13_lv_nmos w=0.5u l=2u $ 19 to 56 uA when on, leaks 5 nA at ff_hot

* differential load
* 1.5 kohm across the outputs flattens the stage to about 200 MHz, trading
* low-frequency gain for phase at the loop crossover
xr2 o2p o2n vss rppd w=2u l=11.27u b=0 $ 1.5 kohm
.ends tisal_stage2
