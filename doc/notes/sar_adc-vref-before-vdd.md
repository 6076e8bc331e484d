# Comparator tail below ground when VREF stands before vdd

Once the gate-oxide measure covered every MOSFET of the comparator, convert_dc at tt gave 2.211 V on the comparator, over the 1.98 V limit, 123 ns after the start of the run (extracted CDAC, comparator schematic, 2026-12-25). The input pair alone had read 1.601 V in the same run before the measure grew. A copy of the deck cut to 400 ns with the comparator's nodes saved showed the cause.

The rig applied VREF at full value from time zero while vdd ramped from 0 V in 20 ns. With vdd at 0 V the kit buffers that drive the arrays' VREF pfets give 0 V, so those pfets are on and the operating point charges every bottom plate, and through the VCM switches vcm itself, to 0.81 V. Once the buffers switch the drivers off, the VCM buffer pulls vcm from 0.91 V down to 0.25 V at 123 ns before it settles at 0.6 V. The top plates float in reset and followed it down from 0.99 V to 0.09 V. The comparator's tail, also released in reset and tied to the pair's n-well, followed the plates and reached -0.41 V, where the well diode clamped it. MT1 then had vdd on its gate and -0.41 V on its drain.

The rig now ramps VREF with vdd. In the same cut deck the comparator's largest gate-oxide voltage fell to 1.800 V and the tail stayed at or above 0 V. The datasheet asks for VREF to rise with or after vdd, never more than 0.3 V above it, which is the usual rating of a reference input. No change in the comparator can hold the tail up in this case, because the well diode is the only path that can lift it and it clamps near -0.4 V.
