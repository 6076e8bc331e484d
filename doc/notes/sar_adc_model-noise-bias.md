# Comparator noise estimate biased with the tail half off

The first noise run held the comparator's clock at a DC level between the rails, found by bisection, where the first-stage outputs sat at the second stage's threshold. It gave 0.80 to 1.37 mV rms at ss_cold and at ss, 1.62 V, 125 C (model_spectrum, 2026-12-25), more than twice the plan's budget of 0.35 mV, and the model's SNDR fell to 53.1 dB at the worst sample.

## Cause

A clock between the rails leaves the clock inverter's output between the rails too. The tail device then carries only part of its current and the reset devices conduct, so the input pair runs at a small fraction of its integrating current with a reset device as its load. The pair's gm was low and the reset devices added their own noise, so the input-referred density had nothing to do with the integrating phase.

## Fix

The noise run now uses a copy of the comparator, written by the bench from the netlist under test with every device unchanged, whose first-stage outputs are two more ports. The clock is held high, so the tail is fully on and the reset devices are off, and the outputs are held at the second stage's threshold by voltage sources whose currents are the noise output. The same samples then give 0.13 to 0.21 mV rms, and the model's SNDR at 125 C and 1.62 V is above 60 dB.
