# Layout: failures of the first builds

The first builds of the drawn core failed DRC or extraction in four places, and the first extraction loaded the stage 1 outputs far beyond the estimate.

The MIM top plate was left unconnected by extraction. The TopMetal1 tab that leads the top plate out of the cmim PCell overlapped the plate's own TopMetal1 by only the 0.04 um rim outside the MIM, and Magic did not join the two. The tab now reaches 2 um into the plate.

DRC reported NBL.b (nBuLay space 1.5 um) between neighbouring ntap1 strips. The ntap1 PCell draws nBuLay (32/0) 0.24 um around its active area, so two strips 1 um apart break the rule. The units of a row are now hung from the row top, so their tap strips line up, and one nBuLay bar joins the strips of each well. Wells of different nets are kept 4 um apart for NBL.c (3.2 um).

DRC reported M5.f between neighbouring capacitors, whose Metal5 bottom plates stood 0.4 um apart. Capacitors are now 3 um apart, which also clears TM1.b (1.64 um).

Resistor meanders failed Sal.b (SalBlock space 0.42 um) with strips 0.8 um apart, because the rppd PCell draws SalBlock 0.2 um beyond the body. The strips are now 1 um apart.

The first extraction put 0.97 pF on each stage 1 output, 0.65 pF of it to the common source. The source and drain straps of the input pair ran side by side in Metal2 over the fingers and down to the tracks. With drains strapped upwards and sources downwards, and one via at the foot of each strip, the stage 1 outputs carry 0.34 pF, and the loop crossover at tt rose from 244 to 284 MHz (`signoff sim signoff/tisal_core.toml loop_dm --corner tt`, extracted core).
