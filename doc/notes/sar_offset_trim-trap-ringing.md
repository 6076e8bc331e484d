# Trapezoidal ringing on the trim's driven plates

The first ten-code run of the trim bench at ss_cold gave settle_mv = 0.34 mV for code 63, against 0.1 mV, and 0.02 mV for code 0 (plain ngspice on the deck that `signoff sim build/trim_scratch.toml offset_trim --corner ss_cold` wrote, with the VREF pfets at twice their final widths).

## Cause

A rerun with the bottom plates and the bridge saved showed group 5's plate alternating by about ±2 mV about ground at every 2 ns sample, decaying over the whole hold, and (topn - topp) alternating by about ±0.35 mV with it. The run used the default trapezoidal integration with a 2 ns largest step. A low-impedance node that alternates from one time step to the next is the trapezoidal method's numerical ringing, not a circuit response.

## Fix

The deck now sets `.option method=gear klu`, as the bootstrap bench does. The same deck then gave settle_mv = 0.0014 mV, and every plate settled without ringing.
