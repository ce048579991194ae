# Bias: narrow NMOS fingers leave the gm/ID tables

The first cut of tisal_bias used 2.6 um NMOS fingers at L = 2 um to reach 2.5 uA per unit at gm/ID 15. In simulation these devices carried about 35 % less current than the 10 um wide sweep devices at the same gate voltage, and 20 um single fingers carried 30 % more. The narrow-width effect of the kit model is that strong. Gate voltages came out 20 to 25 mV above the table values, so the VGS/R reference was 7 % off its target.

Every mirror device of the block now uses 10 um fingers (ng = w / 10 um), as in the sweep deck, with 5 uA a finger at tt. PMOS fingers show the opposite and smaller effect (plus 7 % at 2.5 um), and they use 10 um fingers too.
