* next stage on the outputs: filter input and wiring
.subckt next_stage outp outn vss
cnp outp vss 2p
cnn outn vss 2p
rnd outp outn 10k
.ends next_stage


* a mode pin driven from the 1.2 V domain through 1 kohm
.subckt mode_pin pin vss level=0
vlevel drive vss dc {level}
rdrive drive pin 1k
.ends mode_pin
