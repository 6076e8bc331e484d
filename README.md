# SAR ADC

This IP is a 10-bit, 2 MS/s differential successive-approximation ADC on SKY130 for power-management telemetry. It digitizes on-die thermal-sensor and rail-droop voltages from -40 to 125 C and from 1.62 V to 1.98 V. The input is sampled on the bottom plates of two binary capacitor arrays through bootstrapped switches. The conversion uses VCM-based switching: the MSB is decided with no switching, and each later decision moves one capacitor of each array from VCM to VREF or ground. A double-tail comparator decides, a flipped-voltage-follower buffer supplies VCM, and SystemVerilog logic on sky130_fd_sc_hd runs the 16-state conversion.

```
 vin_p ─[sar_bootstrap]─ bot_p* ─[sar_cdac P]─ top_p ─┐
                                                      ├─[sar_comparator]─ outp, outn ─[OR, 3 delay cells]─ ready
 vin_n ─[sar_bootstrap]─ bot_n* ─[sar_cdac N]─ top_n ─┘                  outp ─ decision
 vcm_in ─[sar_vcm_buffer]─ vcm (VCM switches and top-plate switches of both arrays)
 clk ─[kit clock buffer]─[sar_logic]─ sample, boost, hold, cmp_clk, ref/gnd controls ─[kit buffers]─ arrays
 calibrate ──────────────────┘  └─ data[9:0], valid, calibrated
                                └─ trim[5:0] ─[sar_offset_trim on top_p and top_n]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vin_p, vin_n | input | Differential input, ±1.2 V full scale around 0.6 V |
| vref | input | 1.2 V reference |
| vcm_in | input | 0.6 V common mode, buffered inside |
| clk | input | 32 MHz clock, 16 cycles per conversion |
| rst_n, enable | input | Low holds the idle state (plates at VCM, comparator in reset) |
| calibrate | input | High at reset release, or rising while idle, starts a search of the offset trim on the top plates |
| data[9:0], valid | output | Result, loaded in state 15 while valid is high |
| calibrated | output | High once a trim search has ended |
| trim[5:0] | output | Trim code in use, read back from the logic; 0 or 63 after a search means the offset may lie beyond the trim's range |
| vdd, vss | supply | 1.62 V to 1.98 V |

The converter tracks in states 0 to 3 and holds in state 4, when the top plates open first, then the input switches, then the bottom plates move to VCM. The comparator decides D9 in state 5 with no switching, and each decision D(k+1) then moves capacitor k. D0 moves nothing. In state 15 the result is loaded and every bottom plate is parked at VCM. The boosted gate of the input switches is applied one cycle after tracking starts, so the plates have moved close to the input before the gate rises above vdd. At the track start the order of the hold reverses: the top plates close first while every bottom plate still sits at VCM, the VCM switches open one delay cell later and the input switches close after a second one.

Apply VREF with or after vdd, and after power-up hold rst_n low for at least 540 ns from the start of the supply ramp. The VCM buffer needs time to settle (1222 ns to within half an LSB at ss_cold from the vdd ramp, in the CI run), the rigs release reset at 540 ns, and the first conversion after reset is a warm-up whose code is not used.

## Results

The CDAC is drawn, and every converter testbench and every model block run simulates its netlist extracted from the layout (capacitance only). The other blocks are still their schematics, so signoff reports each row as "on the schematic". The whole converter runs with every analog block at transistor level and the logic in ngspice through d_cosim, except the power bench, which simulates the routed gates of the logic (with their clock tree and hold buffers) at transistor level. The table is the datasheet's ('SAR ADC datasheet', Performance), from the last CI run of 2026-12-25 on a clean clone. A limit marked "project" is a row of the design review, and "stretch" rows gate nothing.

| Row | Limit | tt | ss_cold | ff_hot | From | Bench |
|---|---|---|---|---|---|---|
| DC error of eight inputs, -0.9 to +0.9 FS (dc_transfer_typical, dc_transfer) | at most 2 LSB | 0.801 LSB | 1.199 LSB | 1.000 LSB | transistors | convert_dc |
| Offset sigma before calibration, 8 samples (offset_sigma, stretch) | none | 4.05 mV | | | transistors | offset |
| Decision time at 1.2 mV (comparator_decision) | at most 3 ns | | 1.588 ns for a decision that follows another (D9, the first decision after the idle states, is slower and is not in this figure) | 1.026 ns (not judged) | transistors | comparator |
| VCM loop phase margin (vcm_phase_margin) | at least 55 deg | 66.2 deg | 68.3 deg | 65.9 deg | transistors | vcm_loop |
| VCM error 25 ns after the largest step (vcm_settling) | at most 1.17 mV | 0.561 mV | 0.540 mV | 0.329 mV | transistors | vcm_step |
| VCM start-up from the supply ramp (vcm_startup) | at most 2000 ns | 925 ns | 1222 ns | 726 ns | transistors | vcm_step |
| Power at 2 MS/s (power, pending) | at most 0.7 mW | 0.428 mW, code check failed | | | transistors, routed logic | power |
| SNDR at 125 C and 1.62 V, worst of 10 samples (sndr) | at least 56 dB | 60.84 dB | 60.91 dB | 60.71 dB | model | model_spectrum |
| ENOB at 125 C (enob_hot, stretch) | at least 9.3 bits | 9.918 | 9.923 | 9.914 | model | model_spectrum |
| SFDR (sfdr, stretch) | at least 68 dB | 82.95 dB | 84.06 dB | 84.38 dB | model | model_spectrum |
| DNL, worst of 10 samples (dnl) | at most 0.9 LSB | 0.410 LSB | 0.537 LSB | 0.488 LSB | model | model_linearity |
| Missing codes, 10 samples (missing_codes) | 0 | 0 | 0 | 0 | model | model_linearity |
| DNL without a mismatch sample (dnl_nominal, project) | at most 0.9 LSB | 0.359 LSB | | | model | model_linearity |
| Model against transistor codes (model_agreement) | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and transistors | model_dc |
| Gate-oxide voltage of every device of the analog blocks, stress_v (gate_stress, project) | at most 1.98 V | 1.888 V | 1.846 V | |
| The same at ff_hot (gate_stress_ff_hot, project, out of reach) | at most 1.98 V | | | 2.074 V, not met |
| VCM error at the compared sampling instants of model_dc (model_dc_bias, project) | at most 1.17 mV | 0.271 mV | 0.844 mV | 0.398 mV | transistors | model_dc |
| Decision lead over ready (ready_lead, project) | at least 0.36 ns | | 1.019 ns | 0.911 ns | transistors | comparator |
| Residual offset after the search, worst of 8 samples (calibrated_offset, project) | at most 1.17 mV | 0.475 mV | | | transistors | calibration |
| Residual with 8 mV in series, worse way (calibrated_offset_shifted, project) | at most 1.17 mV | 0.451 mV | 0.217 mV | 0.229 mV | transistors | calibration |
| Residual of the +8 mV code held at the other end of the junction range, with an offset that does not move with temperature (calibrated_offset_drift, project) | at most 1.17 mV | 0.428 mV | 0.146 mV | 0.205 mV | transistors | calibration |
| Trim range, smaller end (trim_range, project) | at least 12 mV | 15.86 mV | 16.01 mV | 15.57 mV | transistors | calibration |
| Largest trim step (trim_step, project) | at most 0.6 mV | 0.512 mV | 0.529 mV | 0.503 mV | transistors | calibration |
| Trim level 12 ns after it moves (trim_settling, project) | at most 0.6 mV | | 0.0024 mV | | transistors | offset_trim |
| Zero-input code after a calibration under a full-scale tone, worst of 8 samples (calibrated_code, project) | at most 1 LSB | 1 LSB | | | transistors | offset |
| Residual after a search on the model with noise, worst of 10 samples (calibrated_offset_model, project) | at most 1.17 mV | 0.478 mV | 0.521 mV | 0.481 mV | model | model_linearity |
| Capacitor ratio error (cdac_ratio, project) | at most 0.1 LSB | 0.020 LSB | 0.017 LSB | 0.024 LSB | extracted layout | cdac_ac |
| Logic testbench failures (logic_bench) | 0 | 0 | | | RTL in Icarus | logic |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL in Icarus | logic |
| Setup slack, routed, slow corner, 5% derate (logic_setup_slack) | at least 0 ns | 0.008 ns | | | routed logic | logic_flow |
| Hold slack, routed, fast corner, 5% derate (logic_hold_slack) | at least 0 ns | 0.207 ns | | | routed logic | logic_flow |
| Routing violations (logic_route) | 0 | 0 | | | routed logic | logic_flow |

The foreground offset calibration is built: the search in the logic and the trim on the top plates (guide 'Offset trim'), and every calibration row is met (datasheet, Offset calibration). gate_stress is met at tt (1.888 V) and ss_cold (1.846 V). The same figure at ff_hot, where the supply is itself 1.98 V, reaches 2.074 V and stands in `signoff/pending` as gate_stress_ff_hot, out of reach with three recorded attempts (doc/attempts). The power row stands in `signoff/pending` too: the power bench's routed logic at transistor level took one decision of its second conversion as late, so the code check stopped the bench (note 'Power bench takes one decision as late with the reworked logic'). Every other row is met, and CI ends in SIGNOFF OPEN for the converter and SIGNOFF PASS for the drawn CDAC. The block figures are in the guides of the doc folder ('Bootstrapped input switch', 'Binary CDAC array', 'Double-tail comparator', 'Offset trim', 'Flipped-voltage-follower VCM buffer', 'SAR conversion logic', 'Real-number model'), and the crossings of the operating ranges in the guide 'Crossings of the operating ranges'.

## Layout

![Drawn sar_cdac](doc/sar_cdac_layout.png)

The CDAC array with its switches is drawn by `layout/sar_cdac.tcl` in Magic: a common-centroid array of 512 units of 2 um x 2 um in a ring of dummy units, with the drivers in rows along the south edge. The cell measures 184.0 um x 103.7 um, 19083 um2 (LVS of the CI run). `signoff/sar_cdac.toml` checks it with Magic DRC, the kit's KLayout deck and netgen LVS, extracts it, and holds the row cdac_ratio at tt, ss_cold and ff_hot. `make doc/sar_cdac_layout.png` draws the plot above with KLayout.

## Run times

One ngspice process runs each bench at one corner on one thread. The times below are the wall time of each run folder in the last CI run of 2026-12-25, with eight cores shared by every run, so they are close to each run's CPU time.

| Run | Time |
|---|---|
| convert_dc, KLU and the gate-oxide measure over every device | 18.0 min to 18.5 min at each corner |
| power, with the routed logic | 15.2 min at tt |
| offset, with the calibration and the second zero-input conversion | 6.4 min to 9.5 min per mismatch sample at tt |
| calibration, nominal run (two searches, three residuals, the 64 codes) | 7.2 min to 8.0 min per corner |
| calibration, mismatch sample (one search and its residual) | 2.2 min to 2.6 min per sample at tt |
| model_dc, block runs and the transistor conversions from the operating point | 11.4 min to 12.5 min per corner |
| model_spectrum, one corner and sample | about 30 s |
| model_linearity, one corner and sample, with the search | about 45 s |
| comparator, vcm_step, vcm_loop, offset_trim | 20 s, 30 s, 5 s per corner and 30 s at ss_cold |
| logic_flow (OpenROAD-flow-scripts), also run once by make for the power bench | 1.9 min |
| the planted faults | 19 min of wall time, most of it trim_reversed's three nominal calibration runs (9.2 min to 9.9 min each) |

The last CI run (`/usr/bin/time` around `.ci/run` on a clean clone of commit a6ae666, with ../shared beside it and an empty HOME) took 56.3 min of wall time and 288.5 min of CPU on 8 cores, with both configurations side by side, and ended in SIGNOFF OPEN for the converter and SIGNOFF PASS for the CDAC. That is over the 180 CPU minutes that keep CI inside 120 minutes on a 2-core machine. The calibration bench takes about 41 min of it against the plan's 20 min, its planted fault (trim_reversed, three nominal runs) about 29 min more, and the offset bench about 45 min more than before against the plan's 12 min. The trim also made convert_dc and model_dc about 30 % slower. A looser time-step control that cut the calibration's search run by a third moved a search by five codes and was dropped (note 'A looser time-step control moved a search by five codes'). The CI run before the trim took 23.1 min and 143.9 min of CPU.

## Design review

The guide 'Design review' in the doc folder lists the findings of the design review, each with the run that covers it and its result. doc/notes/ holds one short note for each design failure met on the way, with its cause and fix.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy and pytest (and Matplotlib for `make plots`), the SKY130 PDK under `$PDK_ROOT`, and signoff, the sign-off tool that judges the design (`signoff help` lists its checks). `signoff run signoff/sar_adc.toml` judges every row of the specification at every corner, and `signoff run signoff/sar_cdac.toml` checks the drawn CDAC. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Getting started

On a fresh machine, this command builds the netlists, the logic and the CDAC layout and converts the warm-up, the zero input and eight DC inputs at the typical corner, printing each code and its error. On a clean clone with an empty HOME it ran in 17 min on 2026-12-25 (before the model was added), with a DC error of 1.000 LSB. The build now also routes the logic with OpenROAD-flow-scripts for the power bench, which adds about 2 minutes:

```
make dc
```

This command installs the Python packages if they are missing and runs the measurement tests:

```
make test
```

`bash .ci/run` runs the whole continuous-integration job: the build, the tests, both `signoff run` configurations side by side and the list of open items. After a sign-off run, `make plots` draws the datasheet's plots from its run folders (build/signoff/sar_adc).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf-cell schematics; `make_sar_cdac.py` writes `sar_cdac.sch` and `sar_cdac_control.sch`, and `make_sar_offset_trim.py` writes `sar_offset_trim.sch` |
| layout | Magic script of the drawn CDAC and its KLayout plot script |
| spice | Top level, its hold-phase cells (shared with the calibration bench) and the d_cosim wrapper of the logic |
| rtl | Conversion logic, the real-number model, the d_cosim build script and the gate-netlist converter |
| benches | ngspice testbenches, the writer of the gate-oxide stress measures, and the model benches (`model_bench.py`, its block decks in `benches/model` and the record testbench) |
| flow | OpenROAD-flow-scripts configuration, constraints and run script of the logic, whose routed netlist the power bench simulates |
| sar_measure | Measurement code (codes, DC error, offset, loop gain, spectrum, code density, settling and sampler fits) |
| tests | pytest tests of the measurement code, the logic testbench and reset test (tests/logic), test cases and planted faults |
| signoff | Sign-off configurations, the copy of the locked limits and the pending list |
| crossings | Configuration of the crossings of the operating ranges, run by `make crossings` outside CI |
| doc | Datasheet, design review, block guides, design-failure notes, the records of the attempts on gate_stress_ff_hot (doc/attempts) and the plot script |
