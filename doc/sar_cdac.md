# Binary CDAC array

The cell is one of the converter's two capacitor arrays together with the switches on its plates. It contains 512 cap_mim_m3_1 units of 2 um x 2 um, grouped as capacitors 8 to 0 (256 down to 1 unit) and one dummy unit, with every top plate (c0) on `top`. Each capacitor's bottom plate has a three-way driver: a pfet_01v8 to vref with its n-well on vref, an nfet_01v8 to ground and a transmission gate to vcm. The dummy has a VCM transmission gate of its own, switched by hold, and the top-plate switch joins `top` to vcm while sample_top is high. The break-before-make gates that drive these gates are in the schematic cell sar_cdac_control, and the VREF decoupling is placed one level up.

The cell is drawn. Every bench reads the netlist that Magic extracts from it (capacitance only) once the models configuration gives the cell its layout key. The schematic `xschem/sar_cdac.sch` is written by `xschem/make_sar_cdac.py` and carries no wire loads. The wire estimates on the gate nets between the two cells stay in sar_cdac_control.

## Ports

| Port | Direction | Function |
|---|---|---|
| top | inout | Top plate of every unit, to the comparator |
| bot8 to bot0 | inout | Bottom plates of capacitors 8 to 0, also driven by the input switches |
| botd | inout | Bottom plate of the dummy unit |
| ref_gate8 to ref_gate0 | input | Gates of the VREF pfets, low connects the plate to vref |
| gnd_gate8 to gnd_gate0 | input | Gates of the ground nfets, high connects the plate to ground |
| vcm_on8 to vcm_on0, vcm_off8 to vcm_off0 | input | Complementary gates of each plate's VCM switch |
| hold, hold_b | input | Complementary gates of the dummy's VCM switch |
| sample_top, sample_top_b | input | Complementary gates of the top-plate switch |
| vref | supply | 1.2 V reference, sources and n-well of the VREF pfets |
| vcm | supply | 0.6 V common mode from sar_vcm_buffer |
| vdd, vss | supply | 1.62 V to 1.98 V, and ground with the dummy ring |

## Switch sizes

Every length is 0.15 um, and every finger is at most 2 um wide.

| Device | Width (um), capacitor 8 first | Reason |
|---|---|---|
| VREF pfet | 20, 10, 5, 2.5, 1.25, then 0.625 | A quarter over its settling size, so a plate at VREF moves like one at ground under the comparator kick |
| Ground nfet | 4, 2, 1, 0.5, then 0.42 | Full vdd of gate drive, a fifth of the pfet |
| VCM nfet and pfet | 8, 4, 2, 2, 2, then 1 | The nfet alone conducts at ss_cold, sized there, and no narrower than 1 (note 'VCM switches of the small capacitors near threshold at ss_cold') |
| Dummy VCM switch | 1 each | One unit, as wide as capacitor 0's |
| Top-plate switch | 16 each | 2 ns at ss_cold, where its pfet is off |

## Layout

![Drawn sar_cdac](sar_cdac_layout.png)

The array is 32 columns by 16 rows of units, surrounded by a ring of 100 dummy units. Every ring unit has its plates shorted, and the ring is tied to vss on met3, so LVS drops it. Columns away from the centre each hold a single capacitor. Counted outward from the centre, they hold capacitors 8, 7, 8, 6, 8, 7, 8, 5 and then the same sequence again, mirrored on the two sides. The two centre columns hold capacitors 4, 3 and 2 in rows mirrored about the middle, and the middle four units hold capacitor 1 on one diagonal and capacitor 0 and the dummy on the other. Every capacitor's units are therefore placed symmetrically about the centre of the array in x and in y, and the single units of capacitor 0 and the dummy sit beside it.

The top plates are joined on met4. One strap runs over each column into a bus in the widened gap under the north ring row, and a spine east of the ring takes `top` down to the top-plate switch. The bottom plates stay on met3 and met2 below that. Each unit's bottom-plate contact tab faces east, and a grounded met4 strip runs between every tab and the next column's top plate, so that every unit sees the same surroundings, including those beside the ring and the central channel. A whole column is joined on met3 beside its strap and leaves south on met2 under the ring. The centre units reach their own met2 tracks through met3 stubs into a channel between the two centre columns. Every bottom-plate net then runs on a met3 bus under the array to its driver group. The drivers stand in four rows south of the array (VREF pfets, ground nfets, VCM nfets and VCM pfets), one group for each capacitor from 8 on the west to 0, then the dummy switch and the top-plate switch under the spine.

The whole cell measures 184.0 um x 103.7 um (19083 um2, from LVS). The script `layout/sar_cdac.tcl` draws it in Magic from the kit's own device procedures and writes a flat GDS. The unit side is the parameter `unit_side`, and the number of units of each capacitor is one line of the script, as it is in `make_sar_cdac.py`. A capacitor given fewer units than its columns hold leaves the spare positions as shorted dummies. While it runs, the script prints the size of each capacitor and its centroid against the centre of the array in unit pitches. The centroid is zero in x and y for capacitors 8 to 1, and half a pitch off in each direction for capacitor 0 and the dummy.

You can draw the cell and its plot with:

```
make layout
make doc/sar_cdac_layout.png
```

The plot needs the klayout module of `$PYTHON_EXE`, so it is not part of `make all`. Magic exits with status 0 after an error in a script, so the make rule fails when the log holds an error or the GDS is missing.

## Sign-off

`signoff/sar_cdac.toml` (kind analog) checks the cell with Magic DRC, the kit's KLayout deck and netgen LVS, extracts it, and runs one row at the three corners of the converter (tt, ss_cold and ff_hot).

| Row | Limit | Figure |
|---|---|---|
| cdac_ratio | at most 0.1 LSB | cdac_ac.ratio_error_lsb |

The testbench `benches/cdac_ac.sp` holds every plate and `top` at DC through voltage sources with every switch off. It drives one bottom plate at a time with 1 V of AC at 1 MHz and takes that capacitor's value from the current into the source on `top`. Coupling to the other plates, the rails and the top-plate switch therefore enters no value. The total is the sum of the nine capacitors and the dummy, and the figure is the largest of |512 C(k) / total - 2^k| over k = 8 to 0. The testbench prints every capacitor (cap8_ff to cap0_ff, capd_ff), each error, the total and the mean unit. No mismatch sample is run.

You can run the whole configuration or the testbench alone with:

```
signoff run signoff/sar_cdac.toml
signoff sim signoff/sar_cdac.toml cdac_ac --corner ff_hot
signoff extract signoff/sar_cdac.toml sar_cdac
```

The last one writes `build/extracted/sar_cdac.spice`.

The planted fault `tests/faults/cdac_unit_wiring.patch` wires the top unit of column 18 (capacitor 7) to the bottom plate of its east neighbour (capacitor 8). LVS must then find 127 and 257 units. Note that the catch rests on the merged sizes, which differ by 0.39 % and 0.78 % (the device count and nets stay the same), while signoff's help gives 1 % as its size tolerance, so the catch depends on signoff comparing sizes more tightly than its help states.

## Results

Extracted layout, `signoff run signoff/sar_cdac.toml` of 2026-12-25, which ended in SIGNOFF PASS. DRC found no violation, LVS matched 552 devices and 55 ports after merging, and the extraction holds 1340 fF of wiring. The fault was caught by lvs (area 1028 um2 against 1024 um2 for capacitor 8, 508 um2 against 512 um2 for capacitor 7).

| Corner | cap8_ff | cap7_ff | cap6_ff | cap5_ff | cap4_ff | cap3_ff | cap2_ff | cap1_ff | cap0_ff | capd_ff | unit_ff | ratio_error_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2553.43 | 1276.74 | 638.370 | 319.185 | 159.390 | 79.6188 | 39.8192 | 19.9073 | 9.9692 | 10.0411 | 9.97358 | 0.020 |
| ss_cold | 3063.96 | 1532.00 | 766.002 | 383.001 | 191.298 | 95.5728 | 47.7962 | 23.8958 | 11.9635 | 12.0353 | 11.9678 | 0.017 |
| ff_hot | 2111.06 | 1055.55 | 527.777 | 263.888 | 131.741 | 65.7947 | 32.9071 | 16.4513 | 8.24118 | 8.31304 | 8.24555 | 0.024 |

The row is met at every corner. The worst case is ff_hot, where the MIM capacitance is lowest and the wiring weighs most, and there capacitor 8 (0.024 LSB) and capacitor 4 (0.023 LSB) deviate most. The units of the two centre columns remain 0.01 fF to 0.02 fF below those of the whole columns. Before the grounded met4 strips were added the same run gave 0.097 LSB at ff_hot (design note 'CDAC ratio margin at ff_hot').

The strips add about 117 fF from `top` to vss (177 fF in all against 60 fF before). The input and every DAC step are attenuated on `top` by the same factor, so the codes do not move, and the comparator sees about 2 % less signal.

Note that the extracted unit is 0.73 fF larger than the kit's MIM alone at both tt and ff_hot (cdac_ac on the schematic gives 9.245 fF and 7.517 fF per unit, same day). This wiring between each bottom plate and the top-plate metal around it grows with the units, so it hardly moves the ratios, but it does not follow the MIM corner.

## Run times

Measured with `/usr/bin/time` on 2026-12-25 on this machine, with other helpers' simulations running alongside.

| Command | Wall | CPU |
|---|---|---|
| `make layout` (Magic) | 1.2 s | 1.2 s |
| `signoff extract signoff/sar_cdac.toml sar_cdac` | 1.7 s | 2.2 s |
| `signoff run signoff/sar_cdac.toml` | 8.8 s | 13.6 s |

## Use in the converter

The extracted cell was run in the converter's convert_dc testbench and in four block testbenches at tt on 2026-12-25, through a private copy of the models configuration that gives sar_cdac its layout and parasitics "c". Only vcm_step was also run on the schematic in the same session, and its schematic figures are in parentheses.

| Testbench | Figure | Extracted | CPU |
|---|---|---|---|
| vcm_step | error_mv, startup_ns | 0.562 mV (0.475 mV on the schematic), 925 ns (923 ns) | 40 s |
| vcm_loop | phase_margin_deg | 66.2 deg, one unity-gain crossing | 7 s |
| bootstrap | track_error_mv, array_tau_ns, stress_v | 0.00003 mV, 1.43 ns, 1.843 V | 12 s |
| comparator | decision_ns, ready_lead_ns | 1.00 ns, 0.85 ns | 18 s |
| convert_dc | dc_error_lsb, stress_v | 1.20 LSB (limit 2 LSB), 2.102 V | 11.2 min |

convert_dc gave 512 for both the warm-up and the zero-input code. Its stress_v is over 1.98 V as it is on the schematic (2.097 V at tt in the results of the project overview 'SAR ADC'), which is a matter of the bootstrap's hold and stays open under gate_stress.

The extracted netlist has no inner nets (55 nets, all of them ports) and 332 wiring capacitors, 93 of them under 10 aF and the smallest 1 aF. It holds the 512 working MIM units and also the 100 ring units with both plates on vss. ngspice runs it without warnings, although each ring unit still adds its kit subcircuit with two resistors.
