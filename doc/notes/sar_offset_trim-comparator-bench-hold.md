# Comparator bench decided before the trim had settled

With the trim on the top plates, the comparator bench's +1.2 mV decision at ss_cold came out negative in the first CI run, so decision_ns and ready_lead_ns had no value. The model's offset run had the same timing, and model_agreement gave 2 LSB at ss_cold.

## Cause

Both benches opened the top plates a few nanoseconds before the comparator's clock (5 ns in the comparator bench, 3 ns in the model's offset run). The trim moves two delay cells after the top plates open and its drivers take over one more delay cell later, so at ss_cold the groups at code 32 were still moving to VREF and ground when the comparator decided. The converter leaves half a clock period (15.6 ns) in a search and a whole one before D9.

## Fix

Both benches now hold for 16 ns before the clock edge. The comparator bench at ss_cold then gave 1.588 ns for +1.2 mV and 1.520 ns for -1.2 mV, and a ready lead of 1.019 ns (`signoff sim signoff/sar_adc.toml comparator --corner ss_cold`, 2026-12-25).
