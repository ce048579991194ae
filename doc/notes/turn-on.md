# Turn-on of the stage 2 integrator

The turnon bench ramps the supply from 0 V to vdd in 100 ns with the 1 MHz tone of 0.1 mA peak applied from t = 0, and reports the time from the end of the ramp until the per-cycle amplitude of the differential output stays within 0.5 dB of its final value.

## Failure

The output took 3.4 to 10.2 us to turn on, 10.2 us at ss_cold and 9.2 to 11.6 us over 20 mismatch samples there.

## Cause

Ccm ties vb2 to vdd, so vb2 rises with the supply and the PMOS loads of stage 2 stay off. o2 sits at 0 V, stage 3 carries no current and the outputs float up to vdd. The amplifier then slews vb2 down with its 1 uA tail into about 10 pF, at 0.03 to 0.06 V/us, and it had 0.4 V to go at ss_cold.

## Fix

A start-up branch in stage 2 pulls vb2 down while the o2 common mode is low. A weak PMOS (0.15 um / 30 um, gate on vss) pulls st up with 0.1 to 0.35 uA, and an NMOS of the stage 3 replica length with its gate on cms pulls st down once o2 nears vq. While st is high, xmsp sinks 19 to 56 uA from vb2. From a DC sweep of the branch, st crosses half the supply with cms 69 to 127 mV below vq, and in operation st sits within 20 mV of vss, where xmsp leaks at most 6 nA into vb2 (ff_hot), about 0.2 mV of o2 common-mode offset.

Two earlier versions failed. A 0.5 um / 10 um pull-up sourced 1.0 to 2.7 uA, more than the sense device could hold down, so st sat at 0.16 to 0.30 V and xmsp leaked up to 0.6 uA into vb2. A 150 fF capacitor from st to vdd kept st high during the ramp, but it slowed the second pull that follows when stage 1 comes up, and ss_hot took 2.6 us. Without it, st dips to about -0.3 V during the ramp from the pull-up's channel charge, clamped by the drain junction, which does no harm.

Results from `signoff sim signoff/tisal.toml turnon --corner CORNER`, schematic:

| Corner | Before | After |
|---|---|---|
| tt | 5.69 us | 1.25 us |
| ss_cold | 10.19 us | 1.82 us |
| ss_hot | 6.83 us | 1.53 us |
| ff_cold | 4.69 us | 1.11 us |
| ff_hot | 3.38 us | 0.82 us |
| ss_cold, 20 samples | 9.17 to 11.59 us | 1.77 to 2.08 us |

At ss_cold most of what remains is the bias. The ibn sink starts about 0.5 us after the ramp and the stage 1 tail reaches a quarter of its current only at 1.2 us, so o2 is held high until then and the loop settles in the following microsecond. The deck runs in about 2.5 s a corner at a 20 ns step, which gives the same figures as a 5 ns step within 0.01 dB and 0.01 us.
