# Crossings of the operating ranges

The sign-off corners are tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The crossings below pair the other ends of the ranges, and each block testbench runs once at each of them. They are not corners of the sign-off configuration, because a corner there would run every row. `make crossings` runs them outside CI from `crossings/crossings.toml`, which includes the sign-off configuration and adds the five corners.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 125 | typical |
| ff_hot_low | ff | 1.62 | 125 | typical |
| ff_cold_low | ff | 1.62 | -40 | typical |
| ss_cold_passives_low | ss | 1.62 | -40 | low |
| ff_hot_passives_high | ff | 1.98 | 125 | high |

## Results

Run of 2026-12-25 with `make -j4 crossings` on the cells of that day, after the bootstrap reset latch and the comparator's own pair well. The CDAC in the vcm_loop, vcm_step, bootstrap and comparator testbenches is the extracted layout, and every other block is its schematic. The whole run took 2.3 min of wall time and 4.9 min of CPU. The comparator rows were run again the same day after its kick-cancel capacitors were cut to 2.5 um x 2.5 um (note 'Comparator kick over-cancelled on the extracted CDAC'), and the table holds that run.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| comparator decision_ns | at most 3 | 1.481 | 1.207 | 1.067 | 1.438 | 0.911 |
| comparator ready_lead_ns | at least 0.36 | 0.835 | 0.859 | 0.937 | 0.780 | 0.631 |
| vcm_loop phase_margin_deg | at least 55 | 70.0 | 70.7 | 67.5 | 66.8 | 67.3 |
| vcm_loop unity-gain crossings | one | 1 | 1 | 1 | 1 | 1 |
| vcm_loop unity-gain frequency (MHz) | none | 20.8 | 20.1 | 29.9 | 34.5 | 25.9 |
| VCM buffer M1 margin (V) | none | 0.396 | 0.358 | 0.424 | 0.474 | 0.495 |
| vcm_step error_mv | at most 1.17 | 0.488 | 0.488 | 0.661 | 0.498 | 0.687 |
| vcm_step startup_ns | at most 2000 | 1032 | 1045 | 997 | 773 | 1164 |
| bootstrap stress_v (V) | at most 1.98 | 1.663 | 1.653 | 1.794 | 1.792 | 2.024 |
| bootstrap latch_stress_v (V) | at most 1.98 | 1.678 | 1.682 | 1.689 | 1.713 | 2.042 |
| bootstrap array_tau_ns | none (1.5 in the plan) | 2.047 | 1.711 | 1.542 | 1.590 | 1.599 |

Every row holds at every crossing except the bootstrap's gate-oxide figures at ff_hot_passives_high. That crossing has the 1.98 V supply of ff_hot, and the cause is the same as at ff_hot: edges inside the cell and at its kit drivers overshoot the rail by a few tens of millivolts (note 'Bootstrap oxide stress over 1.98 V at ff_hot'). It stays open under the gate_stress row in the pending list.

The array's tracking constant is 2.05 ns at ss_hot_low, above the plan's 1.5 ns, with the extracted array in the testbench. No row holds it. The slow corner of the sndr row is ss at 1.62 V and 125 C, so the model's sampler term must carry this figure.

## Earlier run

The same target run on 2026-12-25 before the bootstrap and comparator changes, with the CDAC schematic, gave the same picture. The bootstrap stress reached 2.028 V at ff_hot_passives_high, the tracking constant was 1.887 ns at ss_hot_low, and every other row held.
