# sample leaves after hold since the search's falling-edge register

With the reworked search, sample is the OR of the conversion's rising-edge register and the search's falling-edge register, so a conversion's sample passes one more gate than hold. In the routed logic it now leaves the block after hold instead of before it. The top level opens the input switches one delay cell after sample falls and moves the plates to VCM two delay cells after hold rises, and a dlygate4sd3_1 takes about 0.36 ns at ff, so every 0.1 ns of sample after hold comes off the 0.3 ns that the plan asks between those phases at ff_hot. The d_cosim benches drive every output at once and cannot see it.

The figures are the latest arrivals at the ports from the rising edge of clk, from OpenSTA on the routed design of `python3 flow/run_flow.py` (2026-12-25, NUM_CORES=1), with the 5% derate.

| Run | sample, ff (ns) | hold, ff (ns) | sample, ss (ns) | hold, ss (ns) | Setup slack, ss (ns) |
|---|---|---|---|---|---|
| First calibration, sample from its own register | 0.777 | 0.860 | 2.358 | 2.870 | 0.143 |
| Reworked search, sample through the OR | 0.955 | 0.860 | 3.160 | 2.875 | 0.008 |
| Reworked search, hold as the inverse of the conversion's sample register | 1.011 | 0.869 | 3.296 | 2.594 | -0.050 |

## Cause

The OR gate and the output buffer that the flow put after it (a clkdlybuf4s15_1) add about 0.18 ns at ff and 0.8 ns at ss to the conversion's sample. Nothing in the constraints bounds the skew between two outputs.

## Fix

The top level's phase cells (spice/sar_phases.spice) now make the order independent of that skew. The input switches are gated by hold_late, which rises two delay cells after hold, so at a conversion's hold they still open on sample_mid, one delay cell after the top plates. The VCM switches close on an and3 of three delayed copies of hold, three delay cells after hold rises, so they stay about two delay cells behind the input switches even with hold 0.1 ns ahead of sample. They still open one delay cell after hold falls, ahead of the input switches, which close on sample_late. Driving hold from the conversion's sample register through an inverter, so that both leave the same register, did not reduce the skew and cost the decision path its setup slack, so it was dropped.
