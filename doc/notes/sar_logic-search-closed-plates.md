# Search on closed plates misses the top-plate trim

With the model of commit 7e49bea, three searches of the logic testbench ended at the wrong end of the trim range: trim 0 for an offset of −9 mV (ideal 9.5), 63 for +5.3 mV (ideal 45.25) and 63 for +2.1 mV with noise (ideal 37.25). The run gave failures = 3 (`python3 tests/logic/run_logic.py`, RTL of the first calibration, Icarus Verilog, seed 1). The two searches beyond the range still ended at 63 and 0, because every vote there goes the same way whatever the trim does.

## Cause

The search compared on every cycle with sample high and hold low, so the top-plate switches stayed closed and the input switches tracked the live input (design review R31). The trim now sits on the top plates and acts only while they float, so the model's comparator saw the bare offset at every trial code. Each bit then got the same three votes, and the search ran to an end code set by the sign of the offset.

## Fix

Each comparison is now the first decision of a zero-input conversion made inside the converter (rtl/sar_logic.sv). hold stays high and boost low for the whole search, so the input switches stay open and the bottom plates sit on VCM. A falling-edge register raises sample for one cycle, the top plates float for half a cycle, and cmp_clk pulses in the next high phase. The trim moves only at a rising edge while sample is high. The same testbench then gives trim 9, 45 and 36 for these three searches and failures = 0.
