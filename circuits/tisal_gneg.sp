.subckt tisal_gneg inp inn gn ibn vdd vss

* gn buffer
xmi1n gnb gn vss vss sg13_lv_nmos w=1u l=0.13u
xmi1p gnb gn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmi2n gng gnb vss vss sg13_lv_nmos w=2u l=0.13u
xmi2p gng gnb vdd vdd sg13_lv_pmos w=4u l=0.13u

* bias
* ibn carries nine tenths constant-gm and one tenth vgs over r current (see
* tisal_bias), so the pair's gm follows 1/R of rppd and stays within 3.82 to
* 4.88 mS over the five corners. gn low opens the sources of the diode, its
* copy and the tail. A switch in series with ibn had 0.6 V of gate drive at
* ss_cold and starved the diode; these see the whole supply, and their widths
* follow the mirror ratios.
xmsd sd gnb vdd vdd sg13_lv_pmos w=22u l=0.13u ng=2
xmpd ibn ibn sd vdd sg13_lv_pmos w=440u l=2u ng=22 $ 53 uA
xmsc sc gnb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xmpc nd ibn sc vdd sg13_lv_pmos w=400u l=2u ng=20 $ 48 uA to the sink diode
xmnd nd nd sn vss sg13_lv_nmos w=86.4u l=1u ng=16 $ a quarter of a sink
xrd sn vss vss rppd w=1u l=18.8u b=0 $ 4.9 kohm, the sinks' drop
xmnu nd gnb vss vss sg13_lv_nmos w=1u l=0.13u

* tail
* 20 um fingers as in the diode: 21.8 um fingers in the diode moved the ratio by 13 %
xmst st gnb vdd vdd sg13_lv_pmos w=170u l=0.13u ng=17
xmt cs ibn st vdd sg13_lv_pmos w=3340u l=2u ng=167 $ 0.39 mA

* cross-coupled pair
* -gm a side, 4.3 mS at tt, 0.72 of the source's and Rf's conductance, at the
* input pair's density. 0.78 um long for its flicker noise: at 0.56 um the
* pair put noise_gn at 12.5 pA/rtHz at ff_hot, where its gm is highest.
xmcp inp inn cs cs sg13_lv_pmos w=1200u l=0.78u ng=120
xmcn inn inp cs cs sg13_lv_pmos w=1200u l=0.78u ng=120

* sinks
* half the tail each, so only their mismatch flows through rf. Their noise is
* near 4kT/R of the degeneration, which takes 0.24 V at tt and leaves the sink
* 45 mV above its saturation voltage at ss_hot, where vcm is 0.45 V.
xmsp inp nd ssp vss sg13_lv_nmos w=340u l=1u ng=68
xmsn inn nd ssn vss sg13_lv_nmos w=340u l=1u ng=68
xrsp ssp vss vss rppd w=4u l=18.4u b=0 $ 1.24 kohm
xrsn ssn vss vss rppd w=4u l=18.4u b=0

* roll-off branch
* switched in with gn, it gives each virtual ground back the real part that the
* cell cancels above the band, where the loop crosses over: without it the
* margin with both modes on fell by 5 to 6 deg at the fast corners. The
* capacitors meet at the switch, so the branch is differential and leaves
* the common-mode loop alone, and the switch sits at ground with the whole
* supply on its gate.
xrbp inp bp vss rppd w=10u l=5.3u b=0 $ 150 ohm
xrbn inn bn vss rppd w=10u l=5.3u b=0
xcbp1 bp xp cap_cmim w=70.7u l=70.7u $ 2 x 7.5 pF
xcbp2 bp xp cap_cmim w=70.7u l=70.7u
xcbn1 bn xn cap_cmim w=70.7u l=70.7u
xcbn2 bn xn cap_cmim w=70.7u l=70.7u
xmbs xp gng xn vss sg13_lv_nmos w=40u l=0.13u ng=4
xrhp xp vss vss rhigh w=0.5u l=100u b=0 $ holds the switch at ground while it is off
xrhn xn vss vss rhigh w=0.5u l=100u b=0

.ends tisal_gneg
