# Bootstrap oxide stress over 1.98 V at ff_hot

stress_v is 2.034 V and latch_stress_v 2.042 V at ff_hot, and both stay unmet (bootstrap testbench, schematic, 2026-12-25, with the reset latch of the note 'Body reset ahead of the gate pulldown at the hold'). tt gives 1.831 V and 1.879 V, ss_cold 1.788 V and 1.746 V. convert_dc at ff_hot gives 2.043 V for the cell (schematic, 2026-12-25).

The supply at ff_hot is itself 1.98 V, so every device that switches rail to rail sits at the limit, and any over- or undershoot of a node beyond a rail exceeds it. The boosted path stays well inside the limit. The gate is at most 1.76 V above any plate and its body.

## Sources

A copy of the ff_hot deck run with a maximum step of 5 ps (9 min of CPU) separates the sources below.

| Source | Cell before the latch (V) | Attempt 5 (V) |
|---|---|---|
| Kit clock buffer driving sample, kick at the start of its falling edge | 2.006 | 2.006 |
| sample_b kicked above vdd by the sample inverter as sample rises | 2.036 | 2.033 |
| off_mid and the gate kicked below ground as sample_b falls, against vdd | 2.022 | 2.021 |
| boost_b kicked beyond a rail, or cbot below ground, at the boost and sample edges | 2.022 | 2.037 |
| boosting (MINN and the keepers) kicked above vdd as boost_b rises at the hold | | 2.064 |

The first row is the testbench's own buffer, and the pair stays in the measure whatever device the cell hangs on sample. The kicks inside the cell are Miller coupling from an input edge into an output that is still held by a weakening device.

Part of the figure at the default step is integration error. At the default step sample_b reads -0.035 V just after it falls at 1020.49 ns, where the 5 ps run reads +0.001 V, and that point sets the 2.034 V of stress_v.

## Attempts

Every figure is from the bootstrap testbench at ff_hot with gear integration, schematic. Attempts 1 to 4 were run on 2026-12-24 and the rest on 2026-12-25.

| Attempt | Change | stress_v (V) | latch_stress_v (V) |
|---|---|---|---|
| 1 | MRST 2 um, MTOP 2 um, minimum-length inverters | 2.11 | |
| 2 | MRST 6 um, MTOP 1 um, gate pulldown 2 um | 2.027 | |
| 3 | Attempt 2 with a 0.3 um or 0.5 um sample inverter, pulldown 2 um or 4 um | 2.13 to 2.35 | |
| 4 | Attempt 2 with the top plates closed before the plates leave VCM (top level and testbench) | 2.027, 2.034 after the CDAC VREF switches were widened | |
| 5 | Reset latch, otherwise attempt 4 | 2.034 | 2.043 |
| 5a | Attempt 5 with a 1 fF wire estimate on boosting (delivered) | 2.034 | 2.042 |
| 6 | Attempt 5 with MQP and MQN at 0.42 um | 2.034 | 2.060 |
| 7 | Attempt 5 with MKN at 0.15 um length | 2.058 | 2.065 |
| 8 | Attempt 5 with MOFFL at 4 um | 2.041 | 2.044 |
| 9 | Attempt 5 with an 8 fF MIM capacitor on boosting | 2.034 | 2.039 |
| 10 | Attempt 5 with MQP at 2 um and MQN at 1 um | 2.034 | 2.050 |

Attempts 6 and 7 weaken the hold of boosting or of boost_b, so the kicks grow. Attempt 7 also lets MKN fight MLS, and the reset then lags the gate pulldown. Attempt 8 slows sample_b but couples it harder into off_mid. Attempt 10 holds boosting harder but couples boost_b into it through the wider devices. Attempt 9 lowers the latch kick by 10 mV at the 5 ps step (2.054 V against 2.064 V over the first 200 ns) and was not taken, because it leaves the figure over the limit and costs a device and a rerun of every convert_dc corner.

## In the converter

convert_dc at ff_hot with attempt 5 peaks at 2.043 V on boost_b, kicked to -0.063 V through MLC as boost_switch falls, against vdd on MINP and MQP (a copy of the deck with the cell's nodes saved, schematic, 2026-12-25). The top-level kit cells that drive the cell set a floor of their own. boost_switch (buf_2) reaches 2.040 V and sample_switch (and2_2) 2.018 V at the start of their falling edges, and both drive gates with vss on the body.

Two attempts on those drivers were run as convert_dc at ff_hot with the extracted CDAC and the comparator of that day (2026-12-25). With boost_switch on a buf_1 and sample_switch on an and2_1, the cells reached 2.032 V. With boost_switch on a dlygate4sd3_1, whose slow fall drags the latch, and sample_switch on an and2_1, they reached 2.094 V. Neither was taken, because neither meets the limit and the first changes the hold timing for 11 mV.

## Still open

A kick can be made smaller but not zero, so with 1.8 V devices switching rail to rail at a 1.98 V supply every attempt so far leaves the figure between 2.03 V and 2.04 V at ff_hot. Thick-oxide devices on the kicked nodes would not lower it, because the converter's measure judges every MOSFET of the cell against 1.98 V and the kit buffers that drive the cell overshoot the rail themselves. gate_stress stays in the pending list at ff_hot with its best figure.
