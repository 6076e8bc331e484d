# Comparator input pair over 1.98 V at full scale

With the n-well of the pfet_01v8_lvt input pair on vdd and the lvt kick dummies (12 um by 0.5 um, source and drain on clk_b) on the inputs, a top plate at full scale took the pair's gate oxide past 1.98 V at ff_hot (design review R14, 2.006 V).

## Cause

A scratch copy of the convert_dc deck at ff_hot was run with the comparator's nodes saved (a warm-up conversion, then -0.9 FS and +0.9 FS, or -FS and +FS, on the schematic, 2026-12-25; not part of the project). After the hold the low top plate sits at 73 mV for 0.9 FS and at 10 mV for full scale. When the comparator clock rises, clk_b falls before the tail has risen. A dummy with its gate near ground is strongly on, and its channel charge pulls that plate 33 mV down. The tail then lifts the plate again, and capacitor 8 moves it up by about 0.3 V about 2 ns after the edge.

| Scratch run at ff_hot, well on vdd, lvt dummies | 0.9 FS | Full scale |
|---|---|---|
| Lowest top plate | 40 mV | -18.5 mV |
| Pair, gate to n-well (vdd) | 1.940 V | 1.998 V |
| Dummy, gate to clk_b in reset | 1.935 V | 1.990 V |

The dip is nonlinear, so it grows with the input and is largest on the plate nearest ground.

## Fix

The pair now sits in an n-well of its own, tied to the tail (the common source), and a 4 um by 4 um cap_mim_m3_1 from each input to clk_b replaces each dummy. The well adds an estimated 40 fF from the tail to the substrate. While the comparator is in reset the released tail follows the gates down, so the gate-to-well voltage stays near the threshold. The tail reaches vdd only after the pair has kicked the plates up by about 40 mV, and by then capacitor 8 has started to move. The MIM kick is linear (about 15 mV at ff_hot) and puts no oxide between a plate and vdd.

| Scratch run at ff_hot, well on the tail, MIM kick cancel | 0.9 FS | Full scale |
|---|---|---|
| Lowest top plate, while the tail is below 0.2 V | 45 mV | -13.5 mV |
| Pair, largest gate to source, drain or well | 1.754 V | 1.810 V |

The largest figure occurs during the D9 comparison, as the tail approaches vdd while the low plate is still near ground.

## Runs

Every figure below is from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` on the schematic, 2026-12-25.

| Bench | Corner | Figure | Before (README) | With the fix |
|---|---|---|---|---|
| convert_dc | ff_hot | stress_comparator | 2.006 V | 1.755 V |
| convert_dc | tt | stress_comparator | | 1.647 V |
| convert_dc | ff_hot | dc_error_lsb | 1.21 LSB | 0.991 LSB |
| convert_dc | tt | dc_error_lsb | 0.99 LSB | 0.996 LSB |
| comparator | tt | decision_ns, ready_lead_ns | 1.00 ns, | 1.164 ns, 0.918 ns |
| comparator | ss_cold | decision_ns, ready_lead_ns | 1.39 ns, 0.72 ns | 1.689 ns, 0.757 ns |
| comparator | ff_hot | decision_ns, ready_lead_ns | 0.96 ns, 0.61 ns | 1.042 ns, 0.679 ns |

The decision is about 20 % slower, because the tail now carries the well. stress_v itself is still set by the bootstrap (2.051 V at ff_hot, 2.092 V at tt in the same runs).
