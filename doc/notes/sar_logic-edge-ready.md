# Ready at the falling edge drives a plate to VREF and ground

The logic testbench gives a ready exactly at the falling edge of clk to three decisions of one stand-in conversion (24) and to D9 of another (25), whose later decisions come from the model at +0.5 mV. In both, ref_p[8], gnd_p[8], ref_n[8] and gnd_n[8] are all high from the falling edge of state 5 until the park. Conversion 25 gives code 768 where the ideal code is 512. The testbench counts 59 failures, all in these two conversions (run of 2026-12-25, `python3 tests/logic/run_logic.py`).

## Cause

Two registers take the same event. At the falling edge, late[k] is set from active & ~(one | zero), and a ready at that moment writes one[k] through open_bit = active & ~late. Each sees the other's old value, so both are set. one drives ref_p and gnd_n, late drives gnd_p and ref_n, and the capacitor gets all four controls. In the RTL this needs a ready in the same time step as the edge. In gates the window should be wider. It opens before the edge by the setup time of late plus the path from ready through one to the input of late, and closes after it by the clock-to-output time of late plus the AND gate of open_bit. That window comes from reading the RTL, not from a gate-level simulation. A ready in that window is exactly the slow comparison that the fallback exists for.

The break-before-make gates of sar_cdac_control do not exclude the case. ref_gate is NAND(ref, vcm_off) and gnd_gate is AND(gnd, vcm_off), so with both controls high the VREF pfet and the ground nfet of that capacitor conduct together until state 15. The model resolves such a plate to VREF on both arrays. The capacitor then makes only a common-mode step, the rest of the conversion runs as if it had not moved, and a D9 taken this way costs 256 LSB instead of one.

## Fix

A captured 1 now has priority over the fallback in the drive (taken_zero in rtl/sar_logic.sv), so a ready that beats late decides both the data bit and the plates:

```
assign taken_zero = zero | (late & ~one);
assign gnd_p = taken_zero[9:1];
assign ref_n = taken_zero[9:1];
```

With the change the testbench gives failures = 0 and conversion 25 gives 512 (`python3 tests/logic/run_logic.py`, 2026-12-25). In gates, late can still rise before one inside the window and give a short pulse on gnd_p and ref_n ahead of ref_p and gnd_n. No gate-level run of that window has been made.
