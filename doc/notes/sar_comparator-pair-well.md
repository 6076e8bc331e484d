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

The largest figure occurs during the D9 comparison, as the tail approaches vdd while the low plate is still near ground. With the 4 um second-stage inputs of the next section the full-scale run gives 1.774 V.

## Offset cost of the tail well

The offset bench at tt with the well on the tail and the 2 um second-stage inputs gave 4.68 mV sigma over 8 mismatch samples (codes 509 to 514, schematic, 2026-12-25), against 3.42 mV in the CI run of the same day before the change. Eight samples leave the sigma uncertain by about a quarter, so a deterministic check followed.

A scratch deck (the comparator alone with ideal inputs at 0.6 V, the kit clock buffer, and a staircase of 0.2 mV steps on the differential input; not part of the project) put a voltage source in series with one gate and read the input at which outp first goes high. The table gives that shift for a 20 mV step on the gate of MIN1 (10 mV at ff_hot, where 20 mV runs off the staircase) and for 20 mV on MLN1.

| Design | MIN1, tt | MIN1, ss_cold | MIN1, ff_hot | MLN1, tt | MLN1, ss_cold | MLN1, ff_hot |
|---|---|---|---|---|---|---|
| Well on vdd, lvt dummies, MIN 2 um | 3.2 mV | 2.0 mV | 4.2 mV | 1.2 mV | 0.4 mV | 2.0 mV |
| Well on the tail, MIM, MIN 2 um | 5.2 mV | 2.4 mV | 8.4 mV | 1.8 mV | 0.8 mV | 3.0 mV |
| Well on the tail, MIM, MIN 4 um | 4.2 mV | 2.4 mV | 6.2 mV | 1.2 mV | 0.6 mV | 2.0 mV |

Without body effect the pair runs at a larger overdrive while the tail rises, so the first stage gains less and the second stage's offset counts for more. The same deck with the well put back on vdd (MIM kept) gave 3.0 mV for MIN1 at tt, and leaving out the 40 fF well load gave 5.6 mV, so the body effect is the cause and the well capacitance is not.

MIN1 and MIN2 are now 4 um by 0.5 um. Their threshold sigma falls by the square root of two, so their share of the offset returns to about that of the old design (4.2/1.41 = 3.0 mV against 3.2 mV at tt, 4.4 mV against 4.2 mV at ff_hot), and the latch nfets' share returns to its old value. A smaller first tail (MT1 1 um) cut the shares further but made the decision 2.05 ns at ss_cold, and was not kept.

## Runs

The signoff figures are from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` on the schematic, 2026-12-25. The first column of the comparator rows comes from the same deck run by hand with the former netlist, and its convert_dc rows are quoted from R14 and the README.

| Bench | Corner | Figure | Well on vdd, dummies | Well on tail, MIN 2 um | Well on tail, MIN 4 um |
|---|---|---|---|---|---|
| convert_dc | ff_hot | stress_comparator | 2.006 V | 1.755 V | 1.715 V |
| convert_dc | tt | stress_comparator | | 1.647 V | 1.617 V |
| convert_dc | ss_cold | stress_comparator | | 1.506 V | 1.495 V |
| convert_dc | ff_hot | dc_error_lsb | 1.21 LSB | 0.991 LSB | 0.991 LSB |
| convert_dc | tt | dc_error_lsb | 0.99 LSB | 0.996 LSB | 0.996 LSB |
| convert_dc | ss_cold | dc_error_lsb | 1.00 LSB | 0.991 LSB | 0.997 LSB |
| offset | tt | offset_mv, sigma of 8 | 3.42 mV (CI) | 4.68 mV | 4.76 mV |
| comparator | tt | decision_ns | 1.001 ns | 1.164 ns | 1.163 ns |
| comparator | ss_cold | decision_ns | 1.387 ns | 1.689 ns | 1.718 ns |
| comparator | ff_hot | decision_ns | 0.960 ns | 1.042 ns | 0.981 ns |
| comparator | ss_cold | ready_lead_ns | 0.717 ns | 0.757 ns | 0.737 ns |
| comparator | ff_hot | ready_lead_ns | 0.612 ns | 0.679 ns | 0.641 ns |
| comparator | tt | comparator_uw | 16.4 uW | 18.6 uW | 20.3 uW |

The decision is slower because the tail now carries the well, and the comparator draws more because the tail swings further. stress_v itself is still set by the bootstrap (2.051 V at ff_hot, 2.092 V at tt and 1.998 V at ss_cold in the same runs).

The offset bench did not resolve the gain of the 4 um inputs. Its offsets come in steps of one LSB (2.34 mV), and replacing the dummies by capacitors can shift the mismatch draws of every later device, so 3.42 mV and 4.7 mV need not be a like-for-like pair. A second draw of 8 samples of the final design (`--seed 2`) gave 3.25 mV (codes 509 to 513), so the 16 samples together give about 4.1 mV. Every run stays below the 5 mV budget of the architecture.
