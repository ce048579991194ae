.subckt tisal_feedback inp inn outp outn vss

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

* rin, 40 ohm: zero with cin near 200 MHz, below the loop crossover
xrinp inp vgp vss rppd w=10u l=1.27u b=0
xrinn inn vgn vss rppd w=10u l=1.27u b=0

* cin, 20 pF a side as three 6.7 pF plates within mim.g
xcinp1 vgp vss cap_cmim w=66.63u l=66.63u
xcinp2 vgp vss cap_cmim w=66.63u l=66.63u
xcinp3 vgp vss cap_cmim w=66.63u l=66.63u
xcinn1 vgn vss cap_cmim w=66.63u l=66.63u
xcinn2 vgn vss cap_cmim w=66.63u l=66.63u
xcinn3 vgn vss cap_cmim w=66.63u l=66.63u

.ends tisal_feedback
