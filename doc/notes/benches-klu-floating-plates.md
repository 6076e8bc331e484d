# KLU stalls on the floating top plates with the trim

With the trim's bridge on the top plates, the calibration bench spent about 28 Newton iterations a time point even in idle cycles, when only the clock moves. The first 30 ns at ss_cold took 16.6 s of transient analysis with KLU and 0.9 s with Sparse 1.3 (plain ngspice on a copy of the bench's deck, 2026-12-25). The earlier decks had no such trouble.

## Cause

While sample is low the top plates float, and so does the trim's bridge while reset is low. Two capacitive nodes in series with no DC path leave the matrix badly conditioned, and KLU's pivoting then fails to converge in the iteration limit, so the step is cut again and again. A top plate alone, without the bridge, was solved well.

## Fix

- The top level and every bench that builds its own top plates give each plate 1 TOhm to vcm. That stands for about 1 pA of junction leakage at 0.6 V and moves a plate by far less than a microvolt in a conversion. On a copy of the bench's first 100 ns it brought the iterations from 31406 to 1280.
- With the final trim the leak alone was not enough in the calibration bench, which now solves with Sparse 1.3.
- In the calibration bench the arrays' shifted VCM levels come from behaviour sources, and leaks to them did not help, so its leaks go to the common vcm. The comparator benches leak each plate to its own array's VCM source. With both leaks to a third 0.6 V source the comparator bench's +1.2 mV decision at ss_cold went the wrong way in the first CI run, which a leak of a few femtoamperes cannot do, so the solution on the floating plates is not to be trusted to a millivolt when the matrix is this badly conditioned.
