* next stage on the outputs: filter input and wiring
.subckt next_stage outp outn vss
cnp outp vss 2p
cnn outn vss 2p
rnd outp outn 10k
.ends next_stage

