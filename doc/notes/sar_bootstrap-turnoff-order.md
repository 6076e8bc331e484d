# Bootstrap gate lagged cbot at turn-off

Delaying the gate pulldown was tried to remove the sample_b undershoot, by giving the sample inverter a length of 0.3 um or 0.5 um. At ff_hot the gate-to-body voltage of the input switches then reached 2.13 V to 2.35 V, at the end of the 1.2 V track.

The cause was the turn-off order. MRST pulled cbot (the switch body) from 1.2 V to ground before the gate pulldown started, and the gate followed ctop down only through MTOP, which is too small to discharge the switch gates in that time.

You must keep the gate pulldown concurrent with the cbot reset. The sample inverter is back at the minimum length, and the gate-to-body voltage stays at 1.83 V at ff_hot.
