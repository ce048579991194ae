# Bias: vcm at ss_hot below the plan

The plan expected vcm near 0.41 V at ss_hot. The replica of the input device (L = 0.2 um, 3.5 uA/um, NWell on its source) needs 0.54 V of source-gate voltage there, not the 0.49 V that the plan's figure implies. The tail allowance is the replica current times an rppd resistor, so it tracks I R of the constant-gm core, and with it the saturation voltage of every tail fed from ibn. Set to 0.12 V at ss_cold, it gives 0.20 V at ss_hot, about 0.01 V more than a voltage proportional to absolute temperature would give.

vcm therefore settles at 0.34 V at ss_hot and 0.40 V at ss_cold, against 0.41 V and 0.33 V in the plan. With the stage 1 tail (5400 um / 1 um, saturation voltage 0.150 V at ss_hot), tb_bias_vcm shows the tail 32 to 81 mV above saturation at all five corners, with 54 mV at ss_hot. Stage 3 must hold its NMOS saturation voltage at ss_hot with vcm at 0.34 V. If it cannot, xra can be shortened by up to 10 %, which raises vcm at ss_hot by about 20 mV and leaves the tail about 20 mV above saturation at ss_cold.

The block deck tb_bias_vcm was removed with the other block decks once the sizes had moved past their hand-copied stand-ins. The tail's room at the five corners is now read from the operating-point record (doc/operating_points.md, `make oprecord`).
