# Noisy search ends more than a code from its ideal

A search of the logic testbench with the model's offset at +2.1 mV, trim_step at 0.4 mV and the comparator noise of tests/cases/logic_model.par (0.3 mV rms) ended at trim 36, where the ideal is 32 + offset/trim_step = 37.25. A check of one code either way failed (`python3 tests/logic/run_logic.py`, 2026-12-25, RTL in Icarus Verilog, seed 1).

## Cause

The logic is right. The trial code 37 sits 0.1 mV below the comparator's threshold, a third of the noise sigma, so each of its three comparisons gives 1 with a probability near 0.37 and the majority clears bit 0 in about one search of three. A trial within a few sigma of the threshold can turn either way, and the search then ends next to that trial, so with noise no bound of one code holds. The same happens in the offset cases of −9 mV and +5.3 mV, whose ideals lie half a code and a quarter of a code above a trial code. The noise of this parameter set is larger than the 0.13 mV to 0.24 mV estimated for the comparator, which is about half a trim step.

## Fix

The testbench holds the model's comparator noiseless (converter.noise_scale = 0) for every search that it checks to one code of its ideal, and runs the last search with the noise on against a window of one code plus 4 sigma of the noise in codes (4 codes here). Both kinds then pass, and the noisy search gives trim 36 with a residual offset of −0.5 mV.
