# Stage 3 quiescent current over mismatch

## Failure

Over 20 mismatch samples the stage 3 quiescent current spread from 1.56 to 1.99 mA at tt (sigma 0.12 mA, 1.79 mA nominal) and reached 1.22 mA at ff_hot, against the 1.2 mA floor (`signoff sim signoff/tisal.toml quiescent --corner ff_hot --samples 20`, schematic).

## Cause

The replica (two 6.5 um fingers at L = 0.13 um), the supply-tracking mirror (4 um at L = 0.13 um) and the output device all ran at minimum length. The kit draws a 2 nm length error for every instance, whatever its width, and at L = 0.13 um that alone moves the current of a device by 4.1 % at a fixed gate voltage (0.4 % at L = 0.26 um). At ff_hot the mirror steals half of the replica current, so its error doubles there. With mismatch switched on in one group at a time, the sigmas were:

| Group | tt | ff_hot |
|---|---|---|
| supply-tracking mirror | 3.3 % | 6.9 % |
| replica | 5.8 % | 5.4 % |
| output devices | 3.6 % | 3.6 % |

## Fix

The replica current is now four times ib, mirrored through L = 2 um devices (xmi, xmk, xmpd, xmpr). The replica is four separate single output fingers, to be drawn inside the output rows, and the supply-tracking mirror is 2 um long. The output devices shrank to 38 fingers (247 um) at 6.8 uA/um, which raises vq (see the stage 2 headroom note).

| Corner | Nominal | Worst of 20 | Worst of 20, second draw |
|---|---|---|---|
| tt | 1.69 mA | 1.52 mA | 1.53 mA |
| ss_cold | 1.64 mA | 1.45 mA | 1.47 mA |
| ss_hot | 1.44 mA | 1.29 mA | 1.30 mA |
| ff_cold | 1.83 mA | 1.66 mA | 1.66 mA |
| ff_hot | 1.68 mA | 1.53 mA | 1.52 mA |

The sigma at tt fell from 0.12 to 0.085 mA. At ss_hot the remaining spread comes from the replica fingers (3.0 %), the stage 2 common-mode amplifier (3.1 %, its offset moves the o2 common mode against vq), the output devices (2.0 %), the crossed PMOS mirrors with M13 (1.1 %), the bias block (0.9 %) and the replica current mirrors (0.8 %). ss_hot is the lowest corner because ibp is lowest there, as the bias note on ibp records. The mirror branch and the larger replica draw 0.29 mA more, and the lower quiescent current gives most of it back, so the supply power at tt is 7.95 mW against 7.88 mW before.
