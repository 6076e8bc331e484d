# Settling fit from the half-way point

The first settling fit took each capacitor's step from the moment the top plate had moved half way and fitted one exponential over the rest of the clock period. Over ten samples at ss_cold the time constant of one capacitor jumped between 0.1 ns and 4.8 ns, the fitted driver delay was often clamped at zero, and the residue 27 ns after capacitor 8 ranged from 0.004 mV to 1.9 mV (model_linearity, 2026-12-25). The sample with 1.9 mV gave a DNL of 0.67 LSB where the others gave 0.28 to 0.36 LSB.

## Cause

The top plate's step is not one exponential. The driver moves it within 3 ns with an overshoot of about 50 mV, and a slow tail follows. At ss_cold, top_p after capacitor 8 was still falling by about 0.3 mV/ns 27 ns after the edge (settling.cir, sample 1). A least-squares fit from the half-way point is ruled by the fast edge and the overshoot, and the tail, which is all the next decision sees, decides nothing.

## Fix

The fit now starts 10 ns after the edge, where only the tail is left, and the model takes the tail's time constant and its share of the step carried back to the edge. The model then reproduces the top plate where the decisions are made, and not in the first nanoseconds after a move.

The first CI run with this fit showed a second trap. At ss_cold top_n rose by about 0.6 mV after capacitor 8 and fell back over 20 ns, and a fit free to take any time constant read that slow hump as a tail of 2 µs carried back to 29 mV. The model then held that error through every later decision and gave an SNDR of 37.5 dB. A drift slower than twice the fit window cannot be told from a tail, so the fit now stops at that time constant (`longest` in sar_measure/settling.py), and the same records, fitted again, give at most 1.4 mV except in three samples. The tail of 3.7 mV to 7.6 mV left in those was real and came from the VCM switches (note 'VCM switches of the small capacitors near threshold at ss_cold').
