.subckt tisal_gneg inp inn gn ibn vdd vss

* gn buffer
xmi1n gnb gn vss vss sg13_lv_nmos w=1u l=0.13u
xmi1p gnb gn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmi2n gng gnb vss vss sg13_lv_nmos w=2u l=0.13u
xmi2p gng gnb vdd vdd sg13_lv_pmos w=4u l=0.13u

* bias
* ibn is a constant-gm current, so the pair's gm follows 1/R of rppd as 1/Rf does.
* gn low opens the sources of the diode, its copy and the tail. A switch in
* series with ibn instead had 0.6 V of gate drive at ss_cold and starved the
* diode; these see the whole supply, and their widths keep the mirror ratios.
xmsd sd gnb vdd vdd sg13_lv_pmos w=22u l=0.13u ng=2
xmpd ibn ibn sd vdd sg13_lv_pmos w=440u l=2u ng=22 $ 50 uA, the input pair's tail density
xmsc sc gnb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xmpc nd ibn sc vdd sg13_lv_pmos w=400u l=2u ng=20 $ 50 uA to the sink diode
xmnd nd nd sn vss sg13_lv_nmos w=86.4u l=1u ng=16 $ a quarter of a sink
xrd sn vss vss rppd w=1u l=18.8u b=0 $ 4.9 kohm, the sinks' drop
xmnu nd gnb vss vss sg13_lv_nmos w=1u l=0.13u

* tail
xmst st gnb vdd vdd sg13_lv_pmos w=170u l=0.13u ng=17
xmt cs ibn st vdd sg13_lv_pmos w=3340u l=2u ng=167 $ 0.42 mA

* cross-coupled pair, 4.5 mS each at the input pair's density
* 0.56 um long: 3.5 times the area of a 0.3 um device at the same w/l keeps
* flicker under a third of channel noise at 1 mhz
xmcp inp inn cs cs sg13_lv_pmos w=1200u l=0.78u ng=120
xmcn inn inp cs cs sg13_lv_pmos w=1200u l=0.78u ng=120

* sinks, half the tail each, so only their mismatch flows through rf
* 0.2 V of degeneration sets their noise near 4kT/R. vcm is 0.45 V at ss_hot,
* which leaves the sink about 0.25 V.
xmsp inp nd ssp vss sg13_lv_nmos w=340u l=1u ng=68
xmsn inn nd ssn vss sg13_lv_nmos w=340u l=1u ng=68
xrsp ssp vss vss rppd w=4u l=18.4u b=0 $ 1.24 kohm
xrsn ssn vss vss rppd w=4u l=18.4u b=0

* roll-off branch: restores the real part of each virtual ground above the band
xrbp inp bp vss rppd w=10u l=5.3u b=0 $ 150 ohm
xrbn inn bn vss rppd w=10u l=5.3u b=0
xcbp1 bp gp cap_cmim w=70.7u l=70.7u $ 2 x 7.5 pF
xcbp2 bp gp cap_cmim w=70.7u l=70.7u
xcbn1 bn gb cap_cmim w=70.7u l=70.7u
xcbn2 bn gb cap_cmim w=70.7u l=70.7u
xmbp gp gng vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xmbn gb gng vss vss sg13_lv_nmos w=40u l=0.13u ng=4

.ends tisal_gneg
