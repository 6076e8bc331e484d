# Batch ngspice runs each deck twice

The convert_dc runs at tt, ss_cold and ff_hot of 2026-12-24 printed every code, but stress_v had no value, and each run took about 24 minutes of CPU, twice the estimate.

## Cause

signoff starts ngspice with `-b`. In batch mode ngspice first carries out the deck's `.control` block, whose `run` or `tran` simulates the circuit once, and then runs the circuit's analysis a second time on its own. The log held two transients. In the second one the `.meas ... param=` line of stress_v failed with `insertnumber: fails`, because the first pass had already put its value into the line, and signoff read that last, failed value. The same held for power_mw in the power bench. The benches whose figures come from `echo` (bootstrap, vcm_loop, vcm_step) gave the right figures but also paid for a second, unused run.

## Fix

Every `.control` block now ends with `quit`, so ngspice stops after the first run. vcm_loop at tt now takes 5.4 s in place of about 10 s and its log holds one run. A ten-line deck checked the behaviour first: with `quit` its `param` measure printed a value and ngspice exited with status 0.
