# Comparator kick turned into a gain error

convert_dc on the schematic missed dc_transfer_typical: 2.80 LSB at tt and 2.78 LSB at ff_hot, 1.79 LSB at ss_cold (runs of 2026-12-24). Positive inputs converted up to 2.8 codes low and negative inputs up to 1.8 codes high, a gain error of about 0.5 %.

## Cause

A copy of the tt run with the top plates saved showed the sampled input and the capacitor steps in the right ratio (0.9744 and 0.9744 of their ideal values), but one wrong decision: at +1.08 V the comparator read a residue of -1.83 mV as positive. When the comparator clock rose, both top plates jumped by 10 mV to 14 mV. The input pair's channel forms as its tail rises, and that charge comes from the top plates. The kick is common mode, but the plates behind it are not held alike: a plate at VREF hangs on a pfet with 1.2 V of gate drive, a plate at ground on an nfet with the full vdd. Plates at VREF rose 13.3 mV, plates at ground 9.4 mV. Near full scale most of array P sits at VREF and most of array N at ground, so the common kick became a differential error of about +3.6 mV during the decision, and the error grew with the input.

## Fix

A scratch deck (two CDACs held in one switch pattern with their tops at 0.6 V, the comparator and its clock buffer, and a 0.4 mV staircase in series with one comparator input; not part of the project) gave the decision error of the pattern seen at +1.08 V, as half the difference between the pattern and its mirror:

| Comparator and VREF switches | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input pair 32/1 um, VREF pfets as before | 4.75 mV | 2.18 mV | 5.13 mV |
| Input pair 32/0.5 um | 2.78 mV | 1.19 mV | 3.18 mV |
| 32/0.5 um, VREF pfets twice as wide | 0.20 mV | 0.20 mV | -2.19 mV |
| 32/0.5 um, kick dummies 12/0.5 um, VREF pfets 1.25 times as wide | 0.59 mV | 0.40 mV | -0.79 mV |

The last line is built. The input pair is 0.5 um long, which halves its channel charge. Two lvt pfets, 12 um by 0.5 um, hang on the inputs with source and drain on the comparator's inverted clock: their channel empties as the tail fills, which cancels part of the kick. The VREF pfets of the CDAC are a quarter wider, so plates at VREF and at ground move about alike. A full balance cannot hold at every corner, because the pfet's gate drive is fixed by VREF while the nfet's follows vdd.

The lvt dummies were later replaced by MIM capacitors from each input to the inverted clock, because their gates saw vdd less the top plate in reset (note 'Comparator input pair over 1.98 V at full scale'). convert_dc with that comparator gave 0.996 LSB at tt, 0.997 LSB at ss_cold and 0.991 LSB at ff_hot (schematic, 2026-12-25).
