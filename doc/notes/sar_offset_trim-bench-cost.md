# Trim bench over its CPU budget

The first trim bench stepped all 64 codes through one track and one hold each in a 4080 ns transient. Its first ss_cold run took 885 s of CPU (`signoff sim build/trim_scratch.toml offset_trim --corner ss_cold`, one thread), against well under 2 minutes a corner.

## Cause

The load is both arrays with their break-before-make gates and the comparator, about 700 transistors besides the cell's 324, and every one is evaluated at every time step although almost all are static. The `tran 0.1n 4080n` call also capped the step at 0.1 ns, so the run took more than 42000 steps.

## Fix

The bench now holds ten codes (0, 1, 2, 4, 8, 16, 31, 32, 33 and 63) after one warm-up period, with a 2 ns largest step, and takes every other code as the sum of its bits' shifts. The measured codes 31, 33 and 63 check the sum, within 0.0023 mV at every corner. The runs then took 61 s of CPU at ss_cold, 56 s at tt and 47 s at ff_hot.
