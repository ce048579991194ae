* the top level with its loop breaks and output-stage returns brought out,
* for the loop, im3 and quiescent benches

* route resistances computed from the core's gds, written by make layout
.include build/routes/tisal_routes.sp

.subckt tisal_open inp inn cinp cinn coutp coutn outp outn cmo cmi cm2o cm2i vsop vson nb gn vdd vss

xcore rinp rinn routp routn cmo cmi cm2o cm2i rvsop rvson vcm ibn ibp vdd vss tisal_core
xnet inp inn outp outn nb vdd vss tisal_feedback
xbias ibn ibg ibp vcm vdd vss tisal_bias
xgneg inp inn gn ibg vdd vss tisal_gneg

* drawn routes of the core, each from its pin to the farthest device it serves
rrip cinp rinp {rt_inp}
rrin cinn rinn {rt_inn}
rrop coutp routp {rt_outp}
rron coutn routn {rt_outn}
rrsp vsop rvsop {rt_vsop}
rrsn vson rvson {rt_vson}

* routes from the core to the feedback plates and the bias block
xwop outp vss cparasitic c=60f
xwon outn vss cparasitic c=60f
xwip inp vss cparasitic c=60f
xwin inn vss cparasitic c=60f
xwcm vcm vss cparasitic c=100f
xwbn ibn vss cparasitic c=100f
xwbp ibp vss cparasitic c=100f
xwbg ibg vss cparasitic c=100f

.ends tisal_open

.subckt tisal inp inn outp outn nb gn vdd vss
xopen inp inn inp inn outp outn outp outn cm cm cm2 cm2 vss vss nb gn vdd vss tisal_open
.ends tisal
