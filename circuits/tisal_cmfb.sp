.subckt tisal_cmfb outp outn vcm cmo ib vdd vss

* output common-mode sense
xrsp outp cms vss rppd w=1u l=115u b=0 $ 30 kohm
xrsn outn cms vss rppd w=1u l=115u b=0
xcsp cms outp cap_cmim w=11.5u l=11.5u $ 0.2 pf bypass
xcsn cms outn cap_cmim w=11.5u l=11.5u

* bias from ib
xmb ib ib vss vss sg13_lv_nmos w=9.2u l=1u ng=1 $ gm/id 10
xmbm pb ib vss vss sg13_lv_nmos w=9.2u l=1u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=220u l=1u ng=10 $ tail reference, 50 ua

* pmos pair with nmos mirror
xmt tail pb vdd vdd sg13_lv_pmos w=352u l=1u ng=16 $ 80 ua at the stage 1 tail density, vdsat 0.1 v when cold
xm1 d1 cms tail tail sg13_lv_pmos w=180u l=0.3u ng=36 $ half the input pair density, vsg 22 to 38 mv below the vcm replica
xm2 cmo vcm tail tail sg13_lv_pmos w=180u l=0.3u ng=36
xm3 d1 d1 vss vss sg13_lv_nmos w=8.8u l=2u ng=2 $ gm/id 9, low vdsat for xm4 under cmo at ss_hot
xm4 cmo d1 vss vss sg13_lv_nmos w=8.8u l=2u ng=2

* dominant pole of the common-mode loop
xcc cmo vdd cap_cmim w=16.33u l=16.33u $ 0.4 pf, crossover ten times above the stage 2 loop
.ends tisal_cmfb
