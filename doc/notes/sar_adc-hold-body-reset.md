# Body reset ahead of the gate pulldown at the hold

convert_dc missed gate_stress at every corner: 2.097 V at tt, 2.031 V at ss_cold and 2.072 V at ff_hot (schematic, 2026-12-25), although the bootstrap cell's own bench stayed at 1.843 V at tt.

## Cause

A copy of the tt run with every bootstrap node saved (a -1.08 V input, then +1.08 V) found the peak at the hold of the +1.08 V conversion, when vin_p is 1.14 V. The top-level boost_switch (buffer, delay cell, buffer) fell about 80 ps ahead of sample_switch (buffer, delay cell, AND gate). MRST, then driven by the boost inverter, pulled cbot (the switch body) to 0.03 V while the gate was still at 2.0 V. Gate against cbot reached 2.088 V and MTOP's gate against the switch gate 2.050 V. After a zero input instead of -1.08 V, the same hold stayed at 1.85 V. The note 'Bootstrap gate lagged cbot at turn-off' describes the same rule inside the cell.

The reset has a window on both sides. CB keeps ctop at cbot plus about 0.8 vdd, and MTOP is too small to discharge the switch gates when ctop drops. If cbot falls first, the lagging gate stands above the grounded body. If the gate falls first, cbot and ctop stay boosted, and MCHG, MPU and MTOP see ctop against a grounded gate.

## Fix

MRST now takes its gate from a small latch (boost_b) instead of an inverter of boost. boost_b falls only while boost and sample are both high, and it rises only when sample falls, through MLS. It is held in between by MLK and MLB (high) or by the weak MKN (low). The cbot reset then starts from the same sample edge as the gate pulldown, and the order of the boost and sample edges at the hold no longer matters. MINP stays on boost_b and MINN moved to its inverse (boosting), so cbot stays connected to vin between the two edges.

The orders were checked with hand-edited copies of the bootstrap testbench at ff_hot, with boost falling 80 ps or 1 ns before sample, or 0.5 ns after it.

## Attempts

Attempt 0 is the earlier change in the top level, from convert_dc at tt. Every other figure is from the bootstrap testbench at ff_hot, schematic, 2026-12-25. "Gate to cbot" is the largest gate-to-body voltage of the input switches over the three hold orders, and "stress" is the largest pair of the cell over the same runs.

| Attempt | Change | Gate to cbot (V) | Stress (V) | Result |
|---|---|---|---|---|
| 0 | boost_switch driven through the same buffer, delay cell and AND gate as sample_switch (top level) | | 2.178 at tt (convert_dc) | Worse at every corner, taken back |
| 1 | Latch as one OAI gate, the sample nfet above the boost and feedback nfets | 1.764 | 2.082 | The stack node dipped below ground under the gate at vdd of the feedback nfet |
| 2 | Set by a 1 um pfet on sample, cleared by a 1 um nfet on boost, weak keepers | 1.763 | 2.433 | With boost falling after sample, the boost nfet held MRST off while the gate went low |
| 3 | Attempt 2 with a 2 um set pfet and a 0.42 um clear nfet | 1.791 | 2.069 | The set pfet coupled each sample rise into boost_b, held only by the weak keeper |
| 4 | MRST on sample_b, with a track-start hold path enabled by an inverter of cbot | 1.963 | 2.095 | The reset ran ahead of the gate, and the cbot inverter output was kicked to -0.37 V |
| 5 | Attempt 3 with a 0.42 um set pfet | 1.765 | 2.443 | The reset lagged the gate pulldown, so MKICK and MCHG saw the boosted ctop |
| 6 | Latch with the set pfet at 1 um, the sample nfet under the boost nfet, and a held pull-up (delivered) | 1.763 | 2.056 | Hold order no longer matters |

Attempt 6 puts its peak of 2.056 V on MINN's gate (boosting), in the runs with the boost ending early. With the edges of the testbench itself, stress_v is 2.034 V as before the change, set by the sample inverter, and the new latch pairs reach 2.043 V (note 'Bootstrap oxide stress over 1.98 V at ff_hot').

## Result

convert_dc with attempt 6 and a 1 fF wire estimate on boosting (schematic, 2026-12-25) gives the following. The comparator input pair is listed for reference.

| Corner | Bootstrap cells (V) | Comparator pair (V) | dc_error_lsb |
|---|---|---|---|
| tt | 1.870 | 1.763 | 1.003 |
| ss_cold | 1.839 | 1.594 | 1.004 |
| ff_hot | 2.043 | 2.014 | 0.996 |

Without the wire estimate the same runs gave 1.870 V, 1.826 V and 2.043 V. gate_stress is met at tt and ss_cold. At ff_hot both cells reach the same 2.043 V at the same point of a conversion (4.751 us and 5.251 us), whatever their inputs, so the peak is an edge at the rail and not the hold of this note. A copy of the ff_hot deck without the wire estimate, with the cell's nodes saved (schematic, 2026-12-25), puts the peak on boost_b, kicked to -0.063 V through MLC as boost_switch falls, against vdd on MINP and MQP. boost_switch itself reaches 2.040 V and sample_switch 2.018 V at the start of their falling edges, from the kit buffer and AND gate of the top level, and both land on gates of the cell with vss on the body.
