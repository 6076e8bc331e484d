# Body reset ahead of the gate pulldown at the hold

convert_dc misses gate_stress at every corner: 2.097 V at tt, 2.031 V at ss_cold and 2.072 V at ff_hot (schematic, 2026-12-25), although the bootstrap cell's own bench stays at 1.843 V at tt.

## Cause

A copy of the tt run with every bootstrap node saved (a -1.08 V input, then +1.08 V) found the peak at the hold of the +1.08 V conversion, when vin_p is 1.14 V. The top-level boost_switch (buffer, delay cell, buffer) fell about 80 ps ahead of sample_switch (buffer, delay cell, AND gate). MRST then pulled cbot, the switch body, to 0.03 V while the gate was still at 2.0 V: gate against cbot reached 2.088 V and MTOP's gate against the switch gate 2.050 V. After a zero input instead of -1.08 V, the same hold stayed at 1.85 V. The note 'Bootstrap gate lagged cbot at turn-off' describes the same rule inside the cell.

## Attempt

boost_switch was driven through the same buffer, delay cell and AND gate as sample_switch (the AND gate's second input on sample_mid), so that both fall together. convert_dc then gave 2.178 V at tt, 2.133 V at ss_cold and 2.156 V at ff_hot, worse at each corner, with the same DC codes. The change was taken back.

## Still open

The row stays in the pending list. A fix has to keep the cbot reset from running ahead of the gate pulldown at the hold, for example by releasing MRST from the switch gate itself; the earlier note shows that a gate pulldown delayed behind the reset is just as bad. At ff_hot the comparator input pair also reaches 2.006 V against its own rail, when a top plate dips below ground.
