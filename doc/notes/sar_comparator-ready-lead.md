# Ready lead short at ff_hot

With one sky130_fd_sc_hd__dlygate4sd3_1 after the OR of outp and outn, ready rose only 0.35 ns after outp at ff_hot. That is short of twice the register's setup time (0.36 ns). The comparator cannot change this lead, because outp is both the register's D and an input of the OR.

The delay cells of the dlymetal6s family are no help in simulation. Their netlists carry no metal, so they gave only 0.08 ns.

Two dlygate4sd3_1 cells in series give 0.65 ns at ff_hot and 0.77 ns at ss_cold. The top level must use the same pair of cells between the OR and ready.
