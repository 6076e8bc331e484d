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

Run of 2026-12-25 with `make -j4 crossings` on the final cells of that day: the bootstrap reset latch, the comparator's own pair well and 2.5 um kick cancel, the third delay cell in the ready path and the wider VCM switches of the small capacitors. The CDAC in the vcm_loop, vcm_step, bootstrap and comparator testbenches is the extracted layout, and every other block is its schematic. The whole run took 4.1 min of wall time and 8.7 min of CPU beside other work. The comparator rows were run again on the same day with the latch-node loads MXP and MXN (`make build/crossings/comparator.log`), and the table gives that run. The other blocks did not change.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| comparator decision_ns | at most 3 | 1.641 | 1.350 | 1.194 | 1.558 | 1.036 |
| comparator ready_lead_ns | at least 0.36 | 1.197 | 1.317 | 1.330 | 1.068 | 0.905 |
| vcm_loop phase_margin_deg | at least 55 | 70.0 | 70.7 | 67.5 | 66.8 | 67.3 |
| vcm_loop unity-gain crossings | one | 1 | 1 | 1 | 1 | 1 |
| vcm_loop unity-gain frequency (MHz) | none | 20.8 | 20.1 | 29.9 | 34.5 | 25.9 |
| VCM buffer M1 margin (V) | none | 0.396 | 0.358 | 0.424 | 0.474 | 0.495 |
| vcm_step error_mv | at most 1.17 | 0.494 | 0.488 | 0.662 | 0.497 | 0.687 |
| vcm_step startup_ns | at most 2000 | 1032 | 1045 | 997 | 773 | 1164 |
| bootstrap stress_v (V) | at most 1.98 | 1.664 | 1.655 | 1.794 | 1.795 | 2.024 |
| bootstrap latch_stress_v (V) | at most 1.98 | 1.678 | 1.680 | 1.689 | 1.741 | 2.039 |
| bootstrap array_tau_ns | none (1.5 in the plan) | 2.048 | 1.712 | 1.542 | 1.590 | 1.600 |

The comparator's decision_ns is for a decision that follows another, as in its testbench; D9, the first decision after the idle states, is slower and is not in this figure.

Every row holds at every crossing except the bootstrap's gate-oxide figures at ff_hot_passives_high. That crossing has the 1.98 V supply of ff_hot, and the cause is the same as at ff_hot: edges inside the cell and at its kit drivers overshoot the rail by a few tens of millivolts (note 'Bootstrap oxide stress over 1.98 V at ff_hot'). It stays open under the gate_stress_ff_hot row in the pending list.

The bootstrap testbench's tracking constant (the bot8 switch's resistance times capacitor 8) is 2.05 ns at ss_hot_low, above the plan's 1.5 ns. No row holds it. The model's sampler run at the same conditions (ss, 1.62 V, 125 C) fits the lag between the input and the bottom plates of a tracked tone directly and finds 0.24 ns, with HD2 near -100 dB and HD3 near -117 dB, so the tracking is not what limits the SNDR (guide 'Real-number model').

## Earlier run

The same target run on 2026-12-25 before the bootstrap and comparator changes, with the CDAC schematic, gave the same picture. The bootstrap stress reached 2.028 V at ff_hot_passives_high, the tracking constant was 1.887 ns at ss_hot_low, and every other row held.
