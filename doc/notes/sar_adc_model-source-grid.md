# Model record drifting against its own clock

The first model record of a -0.5 dBFS tone gave 43.0 dB of SNDR with no noise, no sampler lag and fast settling, where an ideal 10-bit quantiser gives 61.5 dB (Icarus, parameters of an ideal array, 2026-12-25). Each code matched its sampled value, but the sampled values were off by up to ±6 LSB near the zero crossings.

## Cause

The testbench stepped the input every 31.25/8 ns under a 1 ps time precision. The step rounded to 3.906 ns, so the input grid drifted against the clock by 0.25 ps a step, 131 ns over the record, and the age of the input at each sampling instant wandered between 0 and 3.9 ns. At the tone's largest slope (7.1 mV/ns) that is up to 14 mV.

## Fix

The testbench now runs at 1 fs precision and steps the source 1 ps before every rising edge that can end a track, giving its value and its slope. The model carries the value on to the sampling instant with that slope. The ideal record then gives 61.4 to 61.6 dB, and the source costs four updates a conversion instead of eight a clock period.
