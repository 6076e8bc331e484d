# SAR ADC

This IP is a 10-bit, 2 MS/s differential successive-approximation ADC on SKY130 for power-management telemetry. It digitizes on-die thermal-sensor and rail-droop voltages from -40 to 125 C and from 1.62 V to 1.98 V. The input is sampled on the bottom plates of two binary capacitor arrays through bootstrapped switches. The conversion uses VCM-based switching: the MSB is decided with no switching, and each later decision moves one capacitor of each array from VCM to VREF or ground. A double-tail comparator decides, a flipped-voltage-follower buffer supplies VCM, and SystemVerilog logic on sky130_fd_sc_hd runs the 16-state conversion.

```
 vin_p ─[sar_bootstrap]─ bot_p* ─[sar_cdac P]─ top_p ─┐
                                                      ├─[sar_comparator]─ outp, outn ─[OR, 3 delay cells]─ ready
 vin_n ─[sar_bootstrap]─ bot_n* ─[sar_cdac N]─ top_n ─┘                  outp ─ decision
 vcm_in ─[sar_vcm_buffer]─ vcm (VCM switches and top-plate switches of both arrays)
 clk ─[kit clock buffer]─[sar_logic]─ sample, boost, hold, cmp_clk, ref/gnd controls ─[kit buffers]─ arrays
                              └─ data[9:0], valid
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vin_p, vin_n | input | Differential input, ±1.2 V full scale around 0.6 V |
| vref | input | 1.2 V reference |
| vcm_in | input | 0.6 V common mode, buffered inside |
| clk | input | 32 MHz clock, 16 cycles per conversion |
| rst_n, enable | input | Low holds the idle state (plates at VCM, comparator in reset) |
| data[9:0], valid | output | Result, loaded in state 15 while valid is high |
| vdd, vss | supply | 1.62 V to 1.98 V |

The converter tracks in states 0 to 3 and holds in state 4, when the top plates open first, then the input switches, then the bottom plates move to VCM. The comparator decides D9 in state 5 with no switching, and each decision D(k+1) then moves capacitor k. D0 moves nothing. In state 15 the result is loaded and every bottom plate is parked at VCM. The boosted gate of the input switches is applied one cycle after tracking starts, so the plates have moved close to the input before the gate rises above vdd. At the track start the order of the hold reverses: the top plates close first while every bottom plate still sits at VCM, the VCM switches open one delay cell later and the input switches close after a second one.

After power-up, hold rst_n low for at least 540 ns from the start of the supply ramp. The VCM buffer needs time to settle (1222 ns to within half an LSB at ss_cold from the vdd ramp, in the CI run), the rigs release reset at 540 ns, and the first conversion after reset is a warm-up whose code is not used.

## Results

The CDAC is drawn, and every converter testbench simulates its netlist extracted from the layout (capacitance only). The other blocks are still their schematics, so signoff reports each row as "on the schematic". Every figure below comes from the CI run of 2026-12-25 (`.ci/run` on a clean clone of the design as committed here) unless the run column names another. The whole converter runs with every analog block at transistor level and the logic in ngspice through d_cosim, except the power bench, which simulates the synthesised gates at transistor level. A limit marked "project" is a row of the design review, not of the specification.

| Figure | Limit | Corner | Value | Netlist | Run |
|---|---|---|---|---|---|
| DC error of eight inputs (dc_transfer_typical) | at most 2 LSB | tt | 1.000 LSB | extracted CDAC | convert_dc |
| DC error of eight inputs (dc_transfer) | at most 2 LSB | ss_cold, ff_hot | 1.012 LSB, 1.012 LSB | extracted CDAC | convert_dc |
| Warm-up code and zero-input code | none | tt, ss_cold, ff_hot | 512 and 512 at each | extracted CDAC | convert_dc |
| Gate-oxide voltage, stress_v (gate_stress, project) | at most 1.98 V | tt, ss_cold, ff_hot | 1.864 V, 1.842 V, 2.039 V (not met at ff_hot) | extracted CDAC | convert_dc |
| Comparator input pair within stress_v | at most 1.98 V | tt, ss_cold, ff_hot | 1.601 V, 1.481 V, 1.707 V | extracted CDAC | convert_dc |
| Comparator decision for 1.2 mV | at most 3 ns | ss_cold | 1.452 ns (ff_hot 0.890 ns) | extracted CDAC | comparator |
| Decision lead over ready (ready_lead, project) | at least 0.36 ns | ss_cold, ff_hot | 0.783 ns, 0.647 ns | extracted CDAC | comparator |
| Power at 2 MS/s, gate-level logic | at most 0.7 mW | tt | 0.305 mW | extracted CDAC | power |
| Codes of conversions 2 and 3 in the power bench | within 4 LSB | tt | 665 and 358, errors -0.19 and 0.01 LSB | extracted CDAC | power |
| VCM loop phase margin | at least 55 deg | tt, ss_cold, ff_hot | 66.2 deg, 68.3 deg, 65.9 deg, one unity-gain crossing each | extracted CDAC | vcm_loop |
| VCM error 25 ns after the largest step | at most 1.17 mV | tt, ss_cold, ff_hot | 0.562 mV, 0.530 mV, 0.330 mV | extracted CDAC | vcm_step |
| VCM start-up from the supply ramp (vcm_startup) | at most 2000 ns | tt, ss_cold, ff_hot | 925 ns, 1222 ns, 727 ns | extracted CDAC | vcm_step |
| M1 drain-source margin of the VCM buffer | none | tt, ss_cold, ff_hot | 0.492 V, 0.467 V, 0.501 V | extracted CDAC | vcm_loop |
| Offset sigma, 8 mismatch samples (stretch) | none | tt | 2.32 mV | extracted CDAC | offset |
| Capacitor ratio error (cdac_ratio, project) | at most 0.1 LSB | tt, ss_cold, ff_hot | 0.020 LSB, 0.017 LSB, 0.024 LSB | extracted layout | cdac_ac, sar_cdac configuration |
| CDAC area | none | | 19083 um2 | layout | sar_cdac configuration |

gate_stress is met at tt and ss_cold and missed at ff_hot, where the supply is itself 1.98 V and rail-to-rail edges in the bootstrap cell and at its kit drivers overshoot the rail by a few tens of millivolts. It stands in `signoff/pending` after the attempts recorded in the note 'Bootstrap oxide stress over 1.98 V at ff_hot'. The block figures are in the guides of the doc folder ('Bootstrapped input switch', 'Binary CDAC array', 'Double-tail comparator', 'Flipped-voltage-follower VCM buffer'), and the crossings of the operating ranges in the guide 'Crossings of the operating ranges'.

## Layout

![Drawn sar_cdac](doc/sar_cdac_layout.png)

The CDAC array with its switches is drawn by `layout/sar_cdac.tcl` in Magic: a common-centroid array of 512 units of 2 um x 2 um in a ring of dummy units, with the drivers in rows along the south edge. The cell measures 184.0 um x 103.7 um, 19083 um2 (LVS of the CI run). `signoff/sar_cdac.toml` checks it with Magic DRC, the kit's KLayout deck and netgen LVS, extracts it, and holds the row cdac_ratio at tt, ss_cold and ff_hot. `make doc/sar_cdac_layout.png` draws the plot above with KLayout.

## Run times

One ngspice process runs each bench at one corner on one thread. Times of 2026-12-25 on this machine:

| Run | CPU time |
|---|---|
| convert_dc with the extracted CDAC | 10.8 min at ss_cold (`signoff sim`, timed before the rest was written), 10.1 min to 10.4 min at each corner in the first CI run |
| power | 11.1 min at tt in the first CI run |
| offset | 2.0 min to 2.5 min per mismatch sample at tt in the first CI run |
| vcm_step, comparator, vcm_loop | 40 s, 18 s and 7 s at tt with the extracted CDAC |
| Extraction of sar_cdac (`signoff extract`) | 2.2 s (1.7 s of wall time) |
| `signoff run signoff/sar_cdac.toml` | 13.6 s (8.8 s of wall time) |

The times of the CI runs come from the run folders (each run on one thread) and from `time` around `.ci/run`. Three CI runs on clean clones of 2026-12-25 gave the same figures. The first with the extracted CDAC (the commit that merged the comparator) took 14.7 min of wall time and 62.9 min of CPU on 8 cores, with both configurations side by side. The second (the design as committed here) took 21.1 min and 94.9 min, because two other convert_dc runs shared the 8 cores with it. The third (the commit that added this table, with documents changed since) took 25.3 min and 110.2 min. It shared the machine for its first 8 minutes only, yet each of its runs took up to 1.8 times as long as in the first, so the speed of this machine varies from run to run. Even at 110 CPU minutes CI stays inside the 120 minutes of a 2-core machine, and the plan's table keeps the total under 180 CPU minutes once the model is in.

## Design review

The guide 'Design review' in the doc folder lists the findings of the design review, each with the run that covers it and its result. doc/notes/ holds one short note for each design failure met on the way, with its cause and fix.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy and pytest (and Matplotlib for `make plots`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run signoff/sar_adc.toml` judges every row of the specification at every corner, and `signoff run signoff/sar_cdac.toml` checks the drawn CDAC. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Getting started

On a fresh machine, this command builds the netlists, the logic and the CDAC layout and converts the warm-up, the zero input and eight DC inputs at the typical corner, printing each code and its error. On a clean clone with an empty HOME it ran in 17 min on 2026-12-25, with a DC error of 1.000 LSB:

```
make dc
```

This command installs the Python packages if they are missing and runs the measurement tests:

```
make test
```

`bash .ci/run` runs the whole continuous-integration job: the build, the tests, both `signoff run` configurations side by side and the list of open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf-cell schematics; `make_sar_cdac.py` writes `sar_cdac.sch` and `sar_cdac_control.sch` |
| layout | Magic script of the drawn CDAC and its KLayout plot script |
| spice | Top level and the d_cosim wrapper of the logic |
| rtl | Conversion logic, the real-number model, the d_cosim build script and the gate-netlist converter |
| benches | ngspice testbenches, the writer of the gate-oxide stress measures, and the model benches (`model_bench.py`, its block decks in `benches/model` and the record testbench) |
| flow | OpenROAD-flow-scripts configuration, constraints and run script of the logic |
| sar_measure | Measurement code (codes, DC error, offset, loop gain, spectrum, code density, settling and sampler fits) |
| tests | pytest tests of the measurement code, the logic testbench and reset test (tests/logic), test cases and planted faults |
| signoff | Sign-off configurations, the copy of the locked limits and the pending list |
| crossings | Configuration of the crossings of the operating ranges, run by `make crossings` outside CI |
| doc | Datasheet, design review, block guides, design-failure notes and the plot script |
