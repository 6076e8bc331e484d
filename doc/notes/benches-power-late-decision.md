# Power bench takes one decision as late with the reworked logic

After the offset search was reworked, the power bench (the routed logic at transistor level) read 655 for the second conversion, whose input of +0.36 V should give 665.6, and its code check stopped the bench. The third conversion read 358 for 358.4. The RTL through d_cosim converts every input of convert_dc within 1.2 LSB at each corner in the same CI run.

## What was seen

A copy of the bench's tt deck with the logic's ports and both top plates saved (plain ngspice, 2026-12-25) shows the fault at D4 of the second conversion. topn − topp was +20.8 mV when cmp_clk rose at 1438.3 ns, the comparator's decision rose at 1439.4 ns and ready at 1440.7 ns, 1.3 ns later. No driver of capacitor 3 moved on ready. gnd_p3 rose at 1454.5 ns instead, 0.85 ns after the falling edge of clk, which is the path that takes a missing decision as 0. So capacitor 3 moved the wrong way, and the lower bits made up only part of it. The decisions before it, of both signs, were taken on ready.

In the routed netlist the decision reaches the bit registers' D inputs through two buffers and a mux2, and ready clocks them through a clkbuf_16 and a leaf buffer, so a 1.3 ns lead should meet the registers' setup with room to spare.

A second copy with the nets of bit 4 saved shows that the register itself missed the edge. At its D input (the enable mux's output) the decision rose at 1439.67 ns, its clock (the leaf of the ready tree, clknet_1_1__leaf_ready) rose at 1441.00 ns, and its RESET_B stayed at 1.8 V, yet its Q stayed at 0 V. The clock's leaf took about 0.9 ns from 0.37 V to 1.77 V, and the deck's largest time step is 1 ns, so the solver took only a few points across that edge.

## Cause

Not found. A slow leaf of the ready tree and a step too coarse for the register's internal nodes are the two candidates, and neither was tried. The flow reports 0.008 ns of setup slack at the slow corner on this path, against 0.143 ns before the rework.

## Fix

Not made. The row stands in `signoff/pending` with this finding.
