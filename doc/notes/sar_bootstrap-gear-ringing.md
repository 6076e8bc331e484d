# Bootstrap stress read high from integration ringing

The first ff_hot run reported stress_v = 2.20 V. The largest pair was sample against sample_b, with sample at 2.06 V and sample_b at -0.14 V for one time point on each edge, followed by a decaying alternation around the rail.

The cause was trapezoidal integration ringing on the sub-nanosecond edges of the kit clock buffers, not a circuit overshoot. The testbench now sets `.option method=gear`. With gear the same pair reads 2.01 V.
