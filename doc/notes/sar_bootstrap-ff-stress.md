# Bootstrap oxide stress over 1.98 V at ff_hot

stress_v is 2.027 V at ff_hot and stays unmet (bootstrap testbench, schematic, 2026-12-24, after the track-start change of the note 'Floating plates at the track start kick the boosted gate'). tt gives 1.843 V and ss_cold 1.776 V. The table below was read from the run before that change, when the figure was 2.032 V. The supply at ff_hot is itself 1.98 V, so every device that switches rail to rail sits at the limit, and any over- or undershoot of a few tens of millivolts on an edge exceeds it. The pairs that exceed 1.98 V are these:

| Pair | Peak (V) | Cause |
|---|---|---|
| sample against sample_b | 2.032 | sample_b undershoots by 39 mV as sample rises |
| boost_b against cbot | 2.025 | cbot dips to -0.04 V when the gate is pulled down |
| vdd against gate | 2.020 | The gate dips to -0.04 V as sample rises |
| sample against cbot | 2.006 | cbot dips at the start of charge sharing |

The boosted path itself stays well inside the limit. The gate is at most 1.76 V above any plate and 1.83 V above its body.

Four attempts were recorded, all at ff_hot with gear integration:

| Attempt | Change | stress_v (V) |
|---|---|---|
| 1 | MRST 2 um, MTOP 2 um, minimum-length inverters | 2.11 |
| 2 | MRST 6 um, MTOP 1 um, gate pulldown 2 um | 2.027 |
| 3 | Attempt 2 with a 0.3 um or 0.5 um sample inverter, pulldown 2 um or 4 um | 2.13 to 2.35 |
| 4 | Attempt 2 with the top plates closed before the plates leave VCM (top level and testbench) | 2.027 |

The delivered cell is attempt 2 with a long MKICK, driven in the order of attempt 4. After attempt 4 the largest pairs are sample against sample_b (2.027 V, the kit buffer's overshoot on the sample edge), boost_b against cbot and vin (2.026 V at the end of the track) and vdd against off_mid (2.025 V). Removing the remaining peaks needs the control edges inside the cell slowed without delaying the gate pulldown behind the cbot reset, for example a separate slow inverter for MRST only.
