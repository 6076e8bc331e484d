# Decision path at zero setup margin in the flow

The first complete run of flow/run_flow.py on 2026-12-25 routed sar_logic with no violation and 0.209 ns of hold slack at the fast corner, but missed setup at the slow corner by 0.248 ns. Every failing endpoint was the D pin of a bit register (one, zero), reached from the decision port. The figures below come from OpenSTA on the routed design (6_final.odb with its SPEF), one corner at a time, with the 5% derate.

## Cause

Decision leads ready by 0.783 ns at ss_cold. The kit buf_1 that drives the decision port takes about 0.15 ns of that at the slow corner, so the SDC gives decision a 0.6 ns lead at the port. The lead was sized in the comparator testbench, where outp drives a register's D directly, to twice the register's setup time. Inside sar_logic, decision reaches 20 registers through the enable mux of each bit (active and not late), so the path at the slow corner (ss, 1.60 V, -40 C) holds these delays.

| Step | First run (ns) | Committed run (ns) |
|---|---|---|
| Port, load-dependent part of buf_1 | 0.055 | 0.041 |
| Input buffer | 0.290 (buf_8) | 0.298 (buf_6) |
| Fan-out buffer from gate cloning | 0.288 (buf_12) | none |
| Enable mux | 0.654 (mux2_4) | 0.674 (mux2_2) |
| Register setup (dfrtp_1) | 0.367 | 0.367 |
| Ready tree, early | 0.805 | 0.788 |
| Slack | -0.248 | 0.008 |

The mux and the register's setup alone take about 1.0 ns, more than the whole lead. Only the latency of the ready tree inside the block makes up the difference, so the path closes only when the decision fan-out is one buffer deep.

## Attempts

Each line is a complete flow run of 2026-12-25, timed at the slow corner.

| Flow settings | Setup slack (ns) |
|---|---|
| Stock repair with TNS_END_PERCENT = 100 | -0.248 |
| SKIP_GATE_CLONING = 1 | 0.008 |
| SKIP_GATE_CLONING = 1 and buf_2 port buffers (BUFFER_PORTS_ARGS) | -0.030 |

Resizing the mux by hand on the first routed design did not help (mux2_1 -0.360, mux2_2 -0.254, mux2_8 -0.407, against -0.239 for mux2_4 under an earlier lead of 0.63 ns). The same design timed with other slow libraries gave -0.029 ns (ss, 1.60 V, 100 C) and 0.033 ns (ss, 1.76 V, -40 C), which shows why the slow corner is ss at 1.60 V and -40 C.

## Fix

The vector form of the capture registers and the priority of a captured 1 (note 'Ready at the falling edge drives a plate to VREF and ground') changed the netlist, and the same flow settings then gave -0.064 ns. A third dlygate4sd3_1 was put in the ready chain of the top level. The comparator testbench gives a lead of 1.088 ns at ss_cold and 0.947 ns at ff_hot with it (2026-12-25, schematic), so the SDC now gives decision a 0.9 ns lead at the port. The flow then closes at 0.036 ns of setup slack at the slow corner and 0.207 ns of hold slack at the fast corner, with no routing violation (`signoff sim signoff/sar_adc.toml logic_flow --corner tt`, 2026-12-25). The placer now puts three buffers on the decision fan-out, which takes most of the added lead. The flow keeps SKIP_GATE_CLONING = 1 and its own port buffers.

The margin stays below the 25 ps that `signoff help closing` gives as the spread between the flow and sign-off on a small block, plus about 10 ps. Taking the enable mux off the decision path in the RTL (one kit clock gate per bit on ready) would remove about 0.67 ns from the path and was not tried.
