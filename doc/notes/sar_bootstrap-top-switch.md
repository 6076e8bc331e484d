# Bootstrap track error at ss_cold set by the CDAC top switch

At ss_cold the track error is 0.17 mV against an aim of well below 0.1 mV, and bot8 settles after the input step with a time constant of 23.7 ns. The switch itself is fast (tau_ns = 0.14 ns with 2.9 pF on bot8), and the boosted gate keeps 1.36 V of drive.

The cause is the top-plate switch inside sar_cdac (2 um nfet and 2 um pfet). At 1.62 V and -40 C its pfet is off near 0.6 V, and the nfet alone takes tens of nanoseconds to return the top plate to vcm after the plates jump to 1.2 V. At the end of the track the top plate is still 16 mV above vcm and current still flows through the input switches.

With both top-switch devices widened to 16 um in a local copy of the netlist, the same testbench gives a track error of 0.00001 mV and a bot8 settling time constant of 2.0 ns at ss_cold. The fix belongs in sar_cdac, and this cell needs no change for it.

Fix: both top-switch devices of sar_cdac are now 16 um (8 fingers). The bootstrap testbench at ss_cold (schematic, 2026-12-24) gives a track error of 0.00001 mV and array_tau_ns = 2.15.
