.subckt tisal_feedback inp inn outp outn vss

* rf, 1.0 kohm a side: 15.1 um / 4 um at 260 ohm/sq plus heads
* wide body keeps the voltage coefficient low, it carries the full output swing
xrfp outp inp vss rppd w=4u l=15.1u b=0
xrfn outn inn vss rppd w=4u l=15.1u b=0

* cf, 9 pF a side: pole at 17.7 MHz with rf
xcfp outp inp cap_cmim w=77.4u l=77.4u
xcfn outn inn cap_cmim w=77.4u l=77.4u

* rin, 40 ohm: zero with cin near 200 MHz, below the loop crossover
xrinp inp vgp vss rppd w=10u l=1.27u b=0
xrinn inn vgn vss rppd w=10u l=1.27u b=0

* cin, 20 pF a side as two 10 pF plates
xcinp1 vgp vss cap_cmim w=81.6u l=81.6u
xcinp2 vgp vss cap_cmim w=81.6u l=81.6u
xcinn1 vgn vss cap_cmim w=81.6u l=81.6u
xcinn2 vgn vss cap_cmim w=81.6u l=81.6u

.ends tisal_feedback
