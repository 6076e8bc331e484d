# Offset trim

The cell trims the comparator's offset in the charge domain on the top plates of the two arrays. A bridge node on the topp side carries six binary groups of 1 to 32 units on trim[5:0] and one fixed unit, every unit the arrays' own 2 um x 2 um cap_mim_m3_1. A series group of 20 units couples the bridge to topp. While the arrays track, the bridge is reset to vcm and every group's bottom plate sits on vcm. After the top plates open, park falls and each group's bottom plate moves to ground when its bit is 1 and to vref when it is 0, and the fixed unit moves to vref. The bridge then collects -1.2 V x (code - 32) units of charge, so topp falls by a step times (code - 32) and code 32 gives no shift. A higher code therefore makes the comparator decide 1 more often, because topn is its positive input.

The step is 1.2 V times the bridge's share of one unit over the whole top plate. With the plate at about 572 units at ss_cold (512 array units and about 60 units' worth of the comparator's input pair, the top-plate switch and wiring) it is 0.48 mV, and 31 steps give 15 mV. Both factors are MIM ratios, so the step moves only with the plate's parasitic share over the corners.

topn carries a replica of the static load: a series group of 20 units to a replica node with 64 units to vcm, and a reset switch of the same size on the same phase. The reset switches' charge and the plates' load are then the same on both sides.

The schematic `xschem/sar_offset_trim.sch` is written by `xschem/make_sar_offset_trim.py`, and `make netlists` checks that the committed sheet is exactly the script's output. The cell is not drawn yet, so it carries estimated wire loads: 5 fF on the bridge and the replica node, 2 fF on each bottom plate, 3 fF on each driver gate and 5 fF to 10 fF on the phases.

## Ports

| Port | Direction | Function |
|---|---|---|
| topp | inout | Top plate of array P, the comparator's negative input |
| topn | inout | Top plate of array N, the comparator's positive input |
| trim5 to trim0 | input | Trim code from the logic, 0 to 63, middle code 32 |
| reset | input | High while the arrays track, driven by sample_top |
| park | input | High while the arrays track, driven by sample through two dlygate4sd3_1 cells |
| vref | supply | 1.2 V reference, sources and n-wells of the VREF pfets |
| vcm | supply | 0.6 V common mode |
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |

The trim code should change only while park is high, and the logic changes it only then. A change while park is low (a reset of the logic during a hold) moves topp, and the group whose bit changes has both drivers on for about a gate delay.

## Devices

Every length is 0.15 um and every finger is at most 2 um wide. The groups are listed from trim5 down, with the fixed unit last.

| Device | Size | Reason |
|---|---|---|
| Groups | 32, 16, 8, 4, 2, 1 and 1 units | Binary code, and the fixed unit brings code 32 to zero |
| Series group, and its replica | 20 units each | Step near 0.5 mV on the real plate load, leaving range and step margin |
| Replica load | 64 units to vcm | Same load on topn as the groups give topp |
| VREF pfet | 6, 3, 1.5, 0.75, then 0.42 um | Binary down to the minimum. Code 0 settles within 0.01 mV 8 ns after park falls at ss_cold, and twice these widths gave the same settle_mv (plain ngspice on the bench's ss_cold deck with more nodes saved) |
| Ground nfet | 1.2, 0.6, then 0.42 um | Full vdd of gate drive, a fifth of the pfet |
| VCM nfet and pfet | 2, 2, then 1 um | As in the arrays, the nfet alone conducts at ss_cold and no switch is narrower than 1 um |
| Reset gate, bridge and replica | 2 um nfet and pfet | About 3 ns on the 0.9 pF bridge at ss_cold |

The groups share one break-before-make pair made from park and a copy of park delayed by a dlygate4sd3_1. drive rises a delay cell after park falls, when every VCM switch is already off, and falls as soon as park rises, a delay cell before the VCM switches close. Each group's VREF pfet takes an or2 of its bit and drive_b, and its ground nfet an and2 of its bit and drive. The fixed unit's pfet takes drive_b directly, and its ground nfet stays off. The inverted reset phase is made inside the cell. A first cut with each group's own break-before-make gates and a lock between its drivers, 71 kit cells in all, made every bench that holds the trim slow (note 'Trim gates slowed every bench that holds the trim').

The cell has 17 kit cells, 28 driver devices and 4 reset devices.

## Testbench

`benches/offset_trim.sp` loads the cell as the converter does. Both arrays are instantiated through the `sar_dac` level with hold high and every ref and gnd input low, so their bottom plates sit on vcm, and sample_top opens and closes their top-plate switches. The comparator sits on the top plates with its clock low, and each top plate has 20 fF of wire. sample_top and park are made from one sample source with the top level's kit cells (buf_2 twice for sample_top, two dlygate4sd3_1 for park). vcm comes from a 0.6 V source through 50 Ohm, not from the VCM buffer.

One transient of 750 ns runs twelve periods of one track and one hold cycle each (31.25 ns). After a warm-up period at code 0 it holds codes 0, 1, 2, 4, 8, 16, 31, 32, 33 and 63, each changed in the middle of a track. The shift of each code is (topn - topp) 1 ns before its hold ends, less that of code 32. The array is linear, so every other code's shift is taken as the sum of its bits' shifts, and the measured codes 31, 33 and 63 check that sum. The last period holds code 63 and swaps to 0 and back while park is low.

| Figure | Meaning |
|---|---|
| trim_step_mv | Largest step between neighbouring codes, at most 0.6 mV |
| trim_range_mv | Smaller of the shifts of codes 0 and 63 from code 32, at least 12 mV |
| settle_mv | Worst deviation of codes 0 and 63, 12 ns after park falls, from the level late in the hold |
| trim_min_step_mv | Smallest step, which must be positive |
| trim_sum_error_mv | Largest difference between a measured code and the sum of its bits |
| trim_zero_mv | (topn - topp) at code 32, the trim's own zero error |
| driver_overlap_v | Largest value over the run of the smaller of group 5's pfet source-gate and nfet gate-source voltages |

The deck integrates with gear (note 'Trapezoidal ringing on the trim's driven plates').

## Results

The bench runs in CI at ss_cold for the trim_settling row. On the cell as committed (17 kit cells), the CI run of 2026-12-25 gave trim_step_mv 0.485, trim_min_step_mv 0.484, trim_range_mv 15.01, settle_mv 0.0024, trim_sum_error_mv 0.0010 and trim_zero_mv 0.0002, in 30 s. driver_overlap_v is 0.567 V because the last period swaps the code while park is low, which the shared gates no longer guard (section Devices). These figures are at the comparator's input. The calibration bench reads all 64 codes inside the converter's setting and refers them to the converter's input (datasheet, Offset calibration): 0.512 mV, 0.529 mV and 0.503 mV largest step and 15.86 mV, 16.01 mV and 15.57 mV range at tt, ss_cold and ff_hot.

The first cut with its own gates for each group gave these figures at the three corners (`signoff sim` on a scratch configuration, schematic):

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| trim_step_mv | 0.485 | 0.474 | 0.461 |
| trim_range_mv | 15.01 | 14.69 | 14.29 |
| settle_mv | 0.0012 | 0.00004 | 0.00003 |

No mismatch sample of this bench was run. The calibration bench's 8 samples at tt include the trim's own mismatch.

You can run the bench at one corner with:

```
make netlists
signoff sim signoff/sar_adc.toml offset_trim --corner ss_cold
```

## Not done

- The cell is not drawn, so it carries estimated wire loads.
- The replica's 64 units sit on vcm, so during a hold about 2.5 % of any movement of vcm reaches topn and none reaches topp. This was not measured in the converter.
- The VCM buffer's benches (vcm_step, vcm_loop) load it with both arrays and not with the trim, whose groups draw up to 64 units' charge from vcm at each track start.
