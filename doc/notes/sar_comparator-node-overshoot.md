# Comparator nodes above vdd at ff_hot

The gate_stress row judges only the input pair of the comparator. A check of every other device in the same scratch runs as the note 'Comparator input pair over 1.98 V at full scale' (convert_dc deck cut to a warm-up, -FS and +FS, ff_hot, schematic, 2026-12-25) found every one of them above 1.98 V for a fraction of a nanosecond. The lvt dummies and the vdd well gave the same figures within 30 mV, so the change of the pair did not cause them.

| Node and cause | Devices | Well on vdd, dummies | Well on tail, MIM |
|---|---|---|---|
| clk_b, kicked through the kick cancel when the top plates jump at the hold, at the track start and when the plates are parked | MR1, MR2, MCKN, MCKP | 2.146 V | 2.151 V |
| x_p and x_n, clock feedthrough of the precharge pfets when clk rises | MLN1, MLN2, MON1, MON2, MOP1, MOP2 | 2.094 V | 2.095 V |
| clk at the cell's input, overshoot of the kit clock buffer | MT2, MP1, MP2 | 2.043 V | 2.039 V |
| tail, kicked up through the pair when a capacitor moves during a comparison | MT1 | 1.995 V | 2.023 V |
| di_p and di_n, kicked with the tail | MIN1, MIN2 | 2.015 V | 2.020 V |

The largest jump of a top plate in these runs is +0.56 V within 0.3 ns on topp, when the bottom plates are parked at VCM after the warm-up conversion (1094.5 ns). It comes from the CDAC's switch order, outside this cell.

Nothing here was changed. At vdd = 1.98 V any rail-to-rail node that overshoots by a few millivolts exceeds 1.98 V, and the kit's clock buffer driving clk does the same. The figures are left for a decision on how rail-to-rail logic nodes are judged.
