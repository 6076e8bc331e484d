# Input-switch check read the model too early

The first run of the reworked logic testbench gave failures = 2, both "input switches closed in a search", at the first rising edge of sample in the search asked in state 6 and in the stand-in search (`python3 tests/logic/run_logic.py`, reworked RTL, Icarus Verilog, seed 1). Both searches followed a conversion.

## Cause

The check read the model's inputs_on 1 ps after sample rose, which is the same instant at which the model itself sets inputs_on from hold. The order of the two processes is not defined, so the check saw the value left by the previous conversion, in which the input switches had closed. The logic was right, with hold high throughout.

## Fix

The testbench reads inputs_on 1 ps after sample falls, where the model has used it to take the sample. The run then gives failures = 0, and a copy of the logic that drops hold in the search still fails this check.
