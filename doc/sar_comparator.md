# Double-tail comparator

The comparator decides the sign of inp minus inn while clk is high and holds both outputs low while clk is low. The first stage is a pfet_01v8_lvt input pair that integrates its drains (di_p, di_n) up from ground through a small clocked tail. The second stage is a latch whose nfet inputs sit on di, so no current flows in the latch until the first stage has built up a difference. Inverters on the latch nodes give outputs that reset low, and the converter ORs them to make ready.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | input | Positive input, topn in the converter |
| inn | input | Negative input, topp in the converter |
| clk | input | High to compare, low to reset |
| outp | output | High when inp is above inn, low in reset |
| outn | output | High when inn is above inp, low in reset |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | Ground |

## Operation

In reset, clk_b (the output of MCKP and MCKN) is high. MT1 is off and the tail is released, MR1 and MR2 hold di_p and di_n at ground, and MP1 and MP2 precharge the latch nodes x_p and x_n to vdd, so outp and outn are low. The released tail discharges through the pair and settles near the lower gate voltage.

When clk rises, clk_b falls and MT1 charges the tail. The pair charges di_p and di_n at rates set by the two gate voltages. Each di drives the second-stage input (MIN1, MIN2) under the opposite latch node, so the faster di pulls that node down first. MT2 turns on with clk, and the cross-coupled pair MLN1, MLN2, MLP1 and MLP2 regenerates. outp rises when inp is above inn.

The pair's n-well is tied to the tail rather than to vdd. In reset the tail follows the gates, so a top plate at ground never has vdd across the oxide. During a comparison the tail reaches vdd only after its rise has lifted the plates by about 40 mV (ff_hot), and after the first decision the lower plate only moves up. The rising tail kicks both top plates up. XCK1 and XCK2 couple the falling clk_b back into the inputs and cancel part of that kick, because a common kick on plates held by different drivers turns into a differential error.

## Sizes

| Device | Size (um) | Reason |
|---|---|---|
| M1, M2 | 32 / 0.5, pfet_01v8_lvt, 16 fingers | Offset budget, half the channel kick of L = 1 um |
| XCK1, XCK2 | cap_mim_m3_1 2.5 x 2.5 | About 14 fF of kick cancel at tt, sized on the extracted CDAC (note 'Comparator kick over-cancelled on the extracted CDAC') |
| MT1 | 2 / 0.15 | Small tail, the pair integrates with gain |
| MCKP, MCKN | 2 / 0.15, 1 / 0.15 | Clock inverter for MT1, MR1, MR2 and the kick cancel |
| MR1, MR2 | 1 / 0.15 | Reset of di, little charge injection |
| MIN1, MIN2 | 4 / 0.5 | Second-stage inputs, area for offset, because the pair has no body effect and gains less |
| MLN1, MLN2 | 1 / 0.5 | Latch nfets, long for offset |
| MLP1, MLP2, MP1, MP2 | 1 / 0.15 | Latch pull-ups and precharge |
| MT2 | 2 / 0.15 | Latch tail |
| MOP1, MOP2, MON1, MON2 | 2 / 0.15, 1 / 0.15 | Output inverters for the OR and the register |
| MXP, MXN | 1 / 0.5, gate capacitors | Load the latch nodes against the clock feedthrough of MP1 and MP2, which took x_p and x_n to 1.90 V at tt |

The wire loads CW0 to CW14 are estimates until the cell is drawn. CW14 (40 fF) stands for the pair's n-well to the substrate.

## Testbenches

The comparator testbench loads the inputs with both CDACs in their sampled state and the outputs with the kit OR, the three delay cells and the result register. It steps the input between -1.2 mV and +1.2 mV over three decisions. You can run it with:

```
signoff sim signoff/sar_adc.toml comparator --corner ss_cold
```

| Figure | Meaning |
|---|---|
| decision_ns | Clock edge to the output crossing vdd/2, worst of three decisions, at most 3 ns at ss_cold |
| ready_lead_ns | Output crossing to ready crossing, at least 0.36 ns at ss_cold and ff_hot |
| captured_ok | 1 when the register took each decision |
| comparator_uw | Supply power at 20 M decisions per second |

The gate oxide of every device of the cell is judged in convert_dc (stress_comparator in its log, part of stress_v). The results of 2026-12-25 on the schematic are these.

| Corner | decision_ns | ready_lead_ns | comparator_uw | stress_comparator (convert_dc) |
|---|---|---|---|---|
| tt | 1.163 | 0.918 | 20.3 | 1.617 V |
| ss_cold | 1.718 | 0.737 | 13.2 | 1.495 V |
| ff_hot | 0.981 | 0.641 | 30.9 | 1.715 V |

The offset bench (the whole converter at zero input) gave 4.76 mV sigma over 8 mismatch samples at tt on the same day, and 3.25 mV over a second draw of 8 (`--seed 2`).

Those runs had 4 um x 4 um kick-cancel capacitors and the CDAC schematic. With 2.5 um x 2.5 um capacitors and the extracted CDAC, the CI run of 2026-12-25 gave a decision of 1.452 ns at ss_cold and 0.890 ns at ff_hot, ready_lead_ns of 0.783 and 0.647, stress_comparator of 1.601 V, 1.481 V and 1.707 V at tt, ss_cold and ff_hot, and an offset sigma of 2.32 mV over 8 samples at tt.

With the third delay cell in the ready path, the last CI run of 2026-12-25 gave a decision of 1.449 ns at ss_cold and 0.890 ns at ff_hot and ready_lead_ns of 1.090 ns and 0.947 ns (note 'Ready lead short at ff_hot').

With the latch-node loads MXP and MXN (note 'Latch nodes over the rail from the precharge pfets'), the CI run of 2026-12-25 gave a decision of 1.557 ns at ss_cold and 1.016 ns at ff_hot, ready_lead_ns of 1.044 ns and 0.922 ns, an offset sigma of 2.73 mV over 8 samples at tt, and a largest gate-oxide voltage over the cell of 1.874 V at tt, 1.698 V at ss_cold and 2.071 V at ff_hot in convert_dc. The cell keeps no trim of its own, because every trim on its first stage followed absolute temperature (notes 'Comparator trim step spreads over the corners' and 'Comparator trim from paired gate capacitors and from an auxiliary pair'). The offset is trimmed on the top plates instead (guide 'Offset trim').

The testbench now loads the top plates with the offset trim at code 32 and holds 16 ns before each clock edge (note 'Comparator bench decided before the trim had settled'). The CI run of 2026-12-25 gave a decision time at ss_cold of 1.588 ns for a decision that follows another (D9, the first decision after the idle states, is slower and is not in this figure), 1.026 ns at ff_hot, ready_lead_ns of 1.019 ns and 0.911 ns, an untrimmed offset sigma of 4.05 mV over 8 samples at tt in the offset bench, and a largest gate-oxide voltage over the cell of 1.878 V at tt, 1.705 V at ss_cold and 2.067 V at ff_hot in convert_dc.

`make build/crossings/comparator.log` runs the same testbench at the five crossing corners. With the 2.5 um kick-cancel capacitors the slowest decision is 1.481 ns (ss_hot_low) and the shortest lead 0.631 ns (ff_hot_passives_high), with the extracted CDAC (guide 'Crossings of the operating ranges').
