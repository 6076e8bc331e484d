# Bootstrap oxide stress over 1.98 V at ff_hot

stress_v is 2.032 V at ff_hot and stays unmet. tt gives 1.854 V and ss_cold 1.691 V. The supply at ff_hot is itself 1.98 V, so every device that switches rail to rail sits at the limit, and any over- or undershoot of a few tens of millivolts on an edge exceeds it. The pairs that exceed 1.98 V are these:

| Pair | Peak (V) | Cause |
|---|---|---|
| sample against sample_b | 2.032 | sample_b undershoots by 39 mV as sample rises |
| boost_b against cbot | 2.025 | cbot dips to -0.04 V when the gate is pulled down |
| vdd against gate | 2.020 | The gate dips to -0.04 V as sample rises |
| sample against cbot | 2.006 | cbot dips at the start of charge sharing |

The boosted path itself stays well inside the limit. The gate is at most 1.76 V above any plate and 1.83 V above its body.

Three attempts were recorded, all at ff_hot with gear integration:

| Attempt | Change | stress_v (V) |
|---|---|---|
| 1 | MRST 2 um, MTOP 2 um, minimum-length inverters | 2.11 |
| 2 | MRST 6 um, MTOP 1 um, gate pulldown 2 um | 2.027 |
| 3 | Attempt 2 with a 0.3 um or 0.5 um sample inverter, pulldown 2 um or 4 um | 2.13 to 2.35 |

The delivered cell is attempt 2 with a long MKICK, at 2.032 V. Removing the remaining peaks needs the control edges inside the cell slowed without delaying the gate pulldown behind the cbot reset, for example a separate slow inverter for MRST only.
