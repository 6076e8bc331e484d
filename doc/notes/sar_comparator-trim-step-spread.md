# Comparator trim step spreads over the corners

The offset trim must give at least 12 mV of range at each end and no step above 0.6 mV at every corner. With a linear binary code, the mean step at ss_cold must then be at least 0.387 mV, so the step at ff_hot may be at most 1.55 times the step at ss_cold. Every trim element tried on the first stage's integration nodes (di_p, di_n) spreads by more than that, so no trim was built yet.

## Runs

Each element was added to a scratch copy of the comparator (not part of the project), and its threshold shift was found by bisection on the input (13 or 14 steps) with the circuit of the comparator testbench: both arrays through the sar_dac level as the top-plate load, the kit clock buffer, the OR, three delay cells and the register. The decks ran in plain ngspice 45 on one thread, with the kit models and corner settings that `signoff sim signoff/sar_adc.toml comparator` writes, on the schematic, on 2026-12-25. A negative shift makes outp more likely. The old cell's own threshold in this deck is -0.005 mV at tt, +0.005 mV at ss_cold and -0.015 mV at ff_hot.

| Element added on di_p, switched on | ss_cold | tt | ff_hot | Largest over smallest |
|---|---|---|---|---|
| Ideal 4 fF capacitor | -19.06 mV | -27.59 mV | -32.38 mV | 1.70 |
| nfet_01v8 0.42/0.5 MOS capacitor, gate on di, source and drain from vdd to ground | -2.55 mV | -4.04 mV | -5.45 mV | 2.14 |
| nfet_01v8_lvt 0.42/0.5, as above | -2.88 mV | -4.45 mV | -5.79 mV | 2.01 |
| pfet_01v8 0.42/0.5, gate on di, source and drain from ground to vdd | -3.97 mV | -8.28 mV | -10.69 mV | 2.69 |
| 200 kOhm to ground through an nfet switch | -7.19 mV | -4.88 mV | -3.07 mV | 2.34, largest at ss_cold |
| 1 MOhm to ground through an nfet switch | -0.81 mV | -0.42 mV | -0.23 mV | 3.5, largest at ss_cold |
| pfet_01v8 0.42/0.15 from the tail, gate grounded | +39.8 mV | +33.0 mV | +41.4 mV | 1.25 |
| pfet_01v8 0.42/4 from the tail, gate grounded | +0.26 mV | -10.81 mV | -13.27 mV | changes sign |
| pfet_01v8_lvt 0.42/1 from the tail, gate grounded | +18.5 mV | +11.2 mV | +8.7 mV | 2.13, largest at ss_cold |

A clocked pfet from the tail whose current is steered to di_p or di_n by lvt switches (2/0.35) was tried with the clocked device 0.42 um wide and 0.15 um to 2 um long. With the current steered into di_n, the shift (half the difference between the two steered states) went from -22.0 mV at ss_cold and +6.3 mV at ff_hot (0.15 um) to +5.9 mV at ss_cold and +39.9 mV at ff_hot (2 um).

## Cause

A capacitance added on di shifts the input by about (dC/C)·(I/gm), and the pair integrates in weak inversion, so I/gm follows absolute temperature. The ideal capacitor spreads by 1.70, which is the ratio of 398 K to 233 K. A MOS capacitor spreads further, because its inversion charge at the decision level grows as the threshold falls at ff_hot. A current into di is strong even from the smallest device (a unit must give about 0.1 mV), and a switch that carries it couples its source node's capacitance to di, which brings back the capacitive spread. A leak to ground spreads the other way.

## Open

A capacitance and a leak in about equal shares at ss_cold would give a step that varies by about 1.07 over the three corners, from the figures above. The leak of the smallest unit would then be near 7 MOhm, about 3500 squares of poly at 2 kOhm per square, so this was not built. The trim mechanism remains open.
