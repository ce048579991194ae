* next stage on the outputs: filter input and wiring
.subckt next_stage outp outn vss
cnp outp vss 2p
cnn outn vss 2p
rnd outp outn 10k
.ends next_stage

* the top level with every loop break brought out; the wire loads match tisal
.subckt tisal_split inp inn cinp cinn coutp coutn outp outn cmo cmi vdd vss
xcore cinp cinn coutp coutn cmo cmi vcm ibn ibp vdd vss tisal_core
xnet inp inn outp outn vss tisal_feedback
xbias ibn ibp vcm vdd vss tisal_bias
xwop outp vss cparasitic c=60f
xwon outn vss cparasitic c=60f
xwip inp vss cparasitic c=60f
xwin inn vss cparasitic c=60f
xwcm vcm vss cparasitic c=100f
xwbn ibn vss cparasitic c=100f
xwbp ibp vss cparasitic c=100f
.ends tisal_split
