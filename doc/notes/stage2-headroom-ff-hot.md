# Stage 2 transconductors at ff_hot

## Failure

At ff_hot xm5 and xm6 had 0.163 V of drain-source voltage against a saturation voltage (PSP vdss) of 0.188 V, 25 mV into triode (`signoff sim` of an operating-point copy of the quiescent deck with `--schematic`, ff_hot).

## Cause

The drain sits at vq, which was 0.331 V at ff_hot. The stage 3 output devices ran at 3.6 uA/um, where a fast hot device needs little gate voltage, and the supply-tracking branch takes half of the replica current at 1.32 V. The source sits on the degeneration, which repeats the stage 1 load drop (0.166 V at ff_hot, where the stage 1 tail carries 2.5 mA against 1.6 mA at tt).

## Fix

Two changes share the 55 mV that was missing, plus margin:

| Change | Drain-source voltage at ff_hot |
|---|---|
| Stage 3 output devices from 76 to 38 fingers at nearly the same quiescent current, vq from 0.331 to 0.380 V | +49 mV |
| Stage 1 degeneration from 150 to 125 Ohm, stage 2 from 400 to 333 Ohm, drop from 0.166 to 0.144 V | +22 mV |

The headroom is now 50 mV at ff_hot. Every tail, mirror output and cascode of stages 1 to 3, and every stage 2 and stage 3 signal device, keeps at least 42 mV above vdss at the five corners:

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stage 1 tail xmt | 60 mV | 44 mV | 79 mV | 42 mV | 90 mV |
| stage 1 loads xm3, xm4 | 208 mV | 295 mV | 207 mV | 216 mV | 134 mV |
| stage 2 xm5, xm6 | 232 mV | 402 mV | 218 mV | 258 mV | 50 mV |
| stage 2 xm7, xm8 | 499 mV | 337 mV | 326 mV | 673 mV | 664 mV |
| stage 3 xmnp, xmnn | 470 mV | 351 mV | 290 mV | 662 mV | 580 mV |
| stage 3 xm9n, xm9p | 476 mV | 294 mV | 320 mV | 641 mV | 669 mV |
| stage 3 xmpp, xmpn | 383 mV | 441 mV | 424 mV | 347 mV | 347 mV |
| stage 3 xm13p, xm13n | 298 mV | 340 mV | 347 mV | 260 mV | 292 mV |
| stage 3 xmk | 405 mV | 271 mV | 228 mV | 590 mV | 550 mV |
| stage 3 xmpr | 479 mV | 295 mV | 316 mV | 641 mV | 673 mV |
| stage 3 xmnm | 282 mV | 453 mV | 301 mV | 276 mV | 102 mV |

The stage 3 output devices now run at gm/ID 14.5 instead of 18 at tt. Their saturation voltage at ss_hot is 0.154 V at the quiescent point, and the trough of the IM3 test leaves them about 0.26 V.
