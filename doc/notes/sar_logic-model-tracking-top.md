# Model top plates off VCM during a search

The first searches of the logic testbench after a conversion ended at the wrong end of the trim range: trim 0 for an offset of −9 mV (ideal 9.5), 63 for +5.3 mV (ideal 45.25) and 0 for +14 mV (ideal 63), three failures in all. This came from `python3 tests/logic/run_logic.py` on 2026-12-25 with the RTL of the offset calibration and the model before the fix (Icarus Verilog, noiseless comparator).

## Cause

During a search the arrays track with their top-plate switches closed, so the comparator sees VCM on both inputs. The model's top_p and top_n computed the top plates from the charge of the last hold even while sample was high. After a conversion the bottom plates are parked at VCM, but the charge still held the last sampled input, so each top plate sat at VCM plus the last input's image instead of VCM. The search trimmed that input out, not the comparator's offset. A conversion never compares while the arrays track, so no code of the model records changed.

## Fix

top_p and top_n return vcm while the top plates do not float (rtl/sar_adc_model.sv). The same run then gives trim 9, 45 and 63, and the model records of a 4096-point tone, a 3000-point ramp and five DC inputs give the same codes as before the change.
