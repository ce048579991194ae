# Stage 1 noise is set by the input pair's flicker noise

The 2.5 nV/rtHz differential budget at 1 MHz assumed a white-noise pair with a noise factor near 0.8. In the kit's PSP model the sg13_lv_pmos pair at L = 0.2 um and W = 200 um a side has its 1/f corner near 5 MHz, and its channel thermal noise corresponds to a factor of about 1.1. With the pair as specified, `tb_stage1_ac.sp` gives 6.1 nV/rtHz at tt and 7.1 nV/rtHz at ss_hot, so the budget is missed by a factor of 2.5.

| Contributor (tt, 1 MHz, differential) | nV/rtHz |
|---|---|
| input pair, flicker | 5.45 |
| input pair, thermal (channel and gate) | 2.31 |
| Rdeg | 1.03 |
| Rc | 0.96 |
| loads M3/M4 | 0.76 |
| Rb1 | 0.21 |
| tail | 0.00 (common mode) |
| total | 6.14 |

The input-referred spectrum falls from 17.6 nV/rtHz at 100 kHz to 3.2 nV/rtHz at 10 MHz and 2.8 nV/rtHz at 100 MHz. Stage 2 adds 1.3 nV/rtHz in the cascade (flicker of M7/M8 and the thermal noise of Rz, both divided by the stage 1 gain of 17).

The pair area is the only real lever. The same stage with other pair sizes at 0.7 mA a side (and the earlier 300 Ohm Rdeg) gave the following input-referred totals at tt.

| Pair per side | Total | Pair Cgg per side |
|---|---|---|
| 200 um / 0.2 um (specified) | 6.1 nV/rtHz | 0.19 pF |
| 600 um / 0.3 um | 3.4 nV/rtHz | 0.93 pF |
| 500 um / 0.5 um | 3.5 nV/rtHz | 1.6 pF |
| 1000 um / 1 um | 2.9 nV/rtHz | 6.9 pF |

Even the 1 um pair misses 2.5 nV/rtHz, because the pair's thermal noise (about 2 nV/rtHz) and the loads with their resistors (1.6 nV/rtHz) already fill the budget. Meeting it needs more pair current or a larger budget. A different pair also changes the vcm replica in the bias block, so the block keeps the specified pair until the budget is settled.

## Outcome

The pair was changed to 1200 um / 0.3 um a side (two 600 um units with 5 um fingers), at the same 0.7 mA a side, where it runs at gm/ID 19 with 13 mS. The vcm replica in the bias block follows it (four 5 um fingers at L = 0.3 um, 10 uA). The whole TIA then gives 10.6 pA/rtHz at 1 MHz at tt, of which the OTA is 7.9 pA/rtHz (2.6 nV/rtHz). The larger pair raised the loop gain and loaded the stage 1 output, and the phase margin fell below 50 degrees until stage 2 was given a resistive load (see the loop note).
