# CDAC ratio margin at ff_hot

The first drawn array met cdac_ratio with little margin. cdac_ac on the extracted layout gave 0.081 LSB at tt, 0.067 LSB at ss_cold and 0.097 LSB at ff_hot against 0.1 LSB (`signoff run signoff/sar_cdac.toml`, 2026-12-25). At ff_hot capacitor 7 was 0.097 LSB high and capacitor 4 was 0.086 LSB low.

The per-unit values of that run gave the cause. Capacitors 7, 6 and 5 had 8.349 fF per unit, capacitor 8 had 8.343 fF, and the units of the two centre columns had 8.29 fF to 8.30 fF. Every unit's bottom-plate tab faces east and couples about 0.1 fF to the top plate of the next column. The units of column 31 face the dummy ring and those of the left centre column face the routing channel, so they lack that coupling. Capacitor 8 owns column 31, and half of every centre capacitor lies in the left centre column.

Fix: a grounded met4 strip now runs between every tab and the next column's top plate, from the south ring row to the top row, in every column and in the west ring column. The same configuration then gave 0.020 LSB at tt, 0.017 LSB at ss_cold and 0.024 LSB at ff_hot (same day), with DRC and LVS clean and the planted fault still caught. The strips add about 117 fF from top to vss. Moving them 0.15 um closer to the tabs saved only 8 fF and moved the ff_hot figure by 0.0002 LSB.
