# Ready lead short at ff_hot

With one sky130_fd_sc_hd__dlygate4sd3_1 after the OR of outp and outn, ready rose only 0.35 ns after outp at ff_hot. That is short of twice the register's setup time (0.36 ns). The comparator cannot change this lead, because outp is both the register's D and an input of the OR.

The delay cells of the dlymetal6s family are no help in simulation. Their netlists carry no metal, so they gave only 0.08 ns.

Two dlygate4sd3_1 cells in series give 0.65 ns at ff_hot and 0.77 ns at ss_cold. The top level must use the same pair of cells between the OR and ready.

The routed logic later needed more. Inside sar_logic the decision reaches each bit register through its capture mux and the placer's fan-out buffers, so the lead of two cells left the slow corner 0.064 ns short of setup (note 'Decision path at zero setup margin in the flow'). A third dlygate4sd3_1 now follows the first two, in the top level and in the comparator testbench alike, and gives 1.088 ns at ss_cold and 0.947 ns at ff_hot (comparator testbench, schematic, 2026-12-25).
