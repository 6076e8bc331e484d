# Latch nodes over the rail from the precharge pfets

With the gate-oxide measure over every device of the comparator (and VREF ramped with vdd, note 'Comparator tail below ground when VREF stands before vdd'), convert_dc gave the comparator 1.903 V at tt and 2.100 V at ff_hot, the largest figure of the converter at both corners (extracted CDAC, other blocks as schematics, `signoff sim` of 2026-12-25). A copy of the tt deck cut to the first conversion with the comparator's nodes saved put the peak on x_p and x_n (1.899 V and 1.902 V), about 1 ns after each rising edge of the comparator clock. The clock rises on the gates of the precharge pfets MP1 and MP2 and couples through their gate-drain overlap into the latch nodes, which then sit at vdd with nothing but the small output inverters and the latch devices on them. The gates of MON1 and MON2, whose sources are on ground, see the whole excursion.

MXP and MXN, gate capacitors of 1 µm by 0.5 µm from each latch node to ground, hold the nodes against that kick. They load the node most while it is precharged high, which is when the kick comes, and less as it falls during regeneration. In the cut deck the latch nodes reached 1.870 V. The whole convert_dc then gave the comparator 1.874 V at tt, 1.698 V at ss_cold and 2.071 V at ff_hot, and stress_v became 1.874 V at tt (within 5 mV of the CDAC's 1.869 V and the bootstrap's 1.864 V) and 1.845 V at ss_cold (the bootstrap's). The DC errors did not change. The comparator testbench gave a decision of 1.557 ns at ss_cold (1.449 ns before) and ready leads of 1.044 ns at ss_cold and 0.922 ns at ff_hot, so the logic constraints now assume a lead of 0.85 ns after the kit buffer on the decision, and the routed logic keeps 0.143 ns of setup slack at the slow corner.

The clk_b kick through the kick-cancel capacitors reached 1.858 V at tt in the same cut deck, so it does not set the figure at tt or ss_cold and was left as it is.
