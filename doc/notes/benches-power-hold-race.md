# Power bench code wrong from a hold race in the unrouted logic

The first CI run with the calibration logic (2026-12-25) failed the power row with no value: conversion 3 of the power bench read 447 for -0.36 V, 88.7 LSB from its input, while convert_dc, which runs the same RTL through d_cosim, converted the same input right.

A copy of the deck with the logic's nodes saved showed hold rising at the start of state 3 instead of state 4, so the VCM switches closed while the input switches were still on, and the plates sampled a mix of the input and VCM. hold's register (a dfstp_1) took its D input 0.7 ns after the clock's midpoint. The D path runs from the state registers through one gate, and the clock reached all 93 registers of the Yosys netlist from the top level's clkbuf_4 with a 0.42 ns edge and no tree, so the register's internal clock closed after its D had moved. In conversion 2 the same D arrived 0.2 ns later and was not taken. The logic alone, driven by a stand-in comparator, did not show it, and the d_cosim runs cannot, because their registers have no timing.

The routed netlist of the same logic has a clock tree (15 clkbuf_16) and 60 hold buffers that the flow inserted for exactly such short paths. The power bench now simulates that netlist: make runs the flow script and converts its final netlist to SPICE, so the bench sees the clocking that the layout will have. This costs one more run of the flow in each build, about 3 minutes of CPU.
