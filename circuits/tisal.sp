.subckt tisal inp inn outp outn vdd vss

xcore inp inn outp outn cm cm vcm ibn ibp vdd vss tisal_core
xnet inp inn outp outn vss tisal_feedback
xbias ibn ibp vcm vdd vss tisal_bias

* routes from the core to the feedback plates and the bias block
xwop outp vss cparasitic c=60f
xwon outn vss cparasitic c=60f
xwip inp vss cparasitic c=60f
xwin inn vss cparasitic c=60f
xwcm vcm vss cparasitic c=100f
xwbn ibn vss cparasitic c=100f
xwbp ibp vss cparasitic c=100f

.ends tisal
