# convert_dc stalled at a clock edge with a fine print step

convert_dc at tt, with nothing changed but its print step cut from 1 ns to 0.05 ns, stopped with 'timestep too small' at exactly 1125.000 ns (schematic, runs of 2026-12-25). The step had fallen to 6.25e-23 s, and the node named was the clock source's branch current or that of the dac_bridge output driving sample.

## Cause

1125 ns is the start of a rising clock edge, the first of conversion 2. An event trace of the d_cosim inputs and outputs showed no digital event between the falling clock edge at 1109.86 ns and that time, so nothing switched there. Runs to 1140 ns or beyond, each with the 0.05 ns print step and one change, narrowed it down:

| Change | Result |
|---|---|
| None | Stops at 1125.000 ns |
| d_cosim declared irreversible | Stops at 1125.000 ns |
| dac_bridge edges of 100 ps instead of 50 ps | Stops at 1125.000 ns |
| d_cosim delay of 100 ps instead of 20 ps | Stops at 1125.000 ns |
| Gate-oxide stress measures removed | Stops at 1125.000 ns |
| Gear integration | Passes 1125 ns, stops at 1203.125 ns (start of a falling clock edge) |
| Largest internal step given as 1 ns | Runs through 1140 ns |
| Largest internal step given as 0.25 ns | Runs through 1240 ns |

Without a largest step on the `.tran` line, ngspice takes the print step as the largest step. It derives the smallest step from it (1e-11 of it) and, with XSPICE, the distance under which two breakpoints are merged (ten times the smallest step). At a 0.05 ns print step the smallest step is 5e-22 s, about two units in the last place of a time near 1.1 us, and the failing step of 6.25e-23 s is an eighth of it. The simulator was therefore cutting its step to a size that the time variable can no longer resolve, at the breakpoint of a clock edge. The runs did not show which second breakpoint sits beside the edge. The clock period of 31.25 ns is not exact in binary, so the edges computed from it can differ by rounding from one period to the next.

## Fix

The whole-converter benches (convert_dc, offset and power) give the largest step of 1 ns on the `.tran` line, the value with which every earlier run was made. The print step is then only a print step. convert_dc at tt with the 0.05 ns print step and the 1 ns largest step then ran through all ten conversions in 9.5 min of CPU, with a DC error of 0.997 LSB and stress_v of 2.093 V, against 0.99 LSB and 2.097 V from the 1 ns run (schematic, the deck run by hand from the signoff run folder, 2026-12-25). The same check on the final cells of that day with the extracted CDAC (`signoff sim` with the print step cut to 0.05 ns) also ran through, with 1.000 LSB and stress_v of 1.864 V in 15.3 min of CPU beside a CI run. With the largest step cut to 0.25 ns as well, the same deck ran through all ten conversions too, with 1.000 LSB and stress_v of 1.857 V in 21.3 min of CPU, so the converter itself does not stall at finer steps.
