# gate_stress at ff_hot, attempt 1: the bootstrap cell

The bootstrap cell was changed ten ways to lower its gate-oxide voltage at ff_hot: a 6 µm reset switch with a 1 µm top switch and a 2 µm gate pulldown, a sample inverter of 0.3 µm or 0.5 µm, the top plates closed before the plates leave VCM, a reset latch that clears the body ahead of the gate pulldown, and five variants of that latch's devices and of a capacitor on its node. The bootstrap testbench at ff_hot on the schematic (2026-12-24 and 2026-12-25) gave 2.027 V at best and 2.034 V to 2.35 V for the rest, against 1.98 V. Every peak is a rail-to-rail edge kicked a few tens of millivolts past the 1.98 V supply. The runs and their figures are in the note 'Bootstrap oxide stress over 1.98 V at ff_hot', section Attempts.
