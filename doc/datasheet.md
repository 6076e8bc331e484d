# SAR ADC datasheet

The sar_adc is a 10-bit, 2 MS/s differential successive-approximation ADC for SKY130. It digitizes on-die thermal-sensor and rail-droop voltages for a processor's power controller and works from -40 C to 125 C junction temperature and from 1.62 V to 1.98 V supply. The input is sampled on the bottom plates of two binary capacitor arrays through bootstrapped switches. The conversion uses VCM-based switching: the MSB is decided with no switching, and each later decision moves one capacitor of each array from VCM to VREF or to ground, so the largest capacitor is 256 units. A double-tail comparator decides, a flipped-voltage-follower buffer supplies VCM, and SystemVerilog logic on sky130_fd_sc_hd runs the 16-state conversion.

## Block diagram

```
 vin_p ─[sar_bootstrap]─ bot_p* ─[sar_cdac P, drawn]─ top_p ─┐
                                                             ├─[sar_comparator]─ outp, outn ─[OR, 3 delay cells]─ ready
 vin_n ─[sar_bootstrap]─ bot_n* ─[sar_cdac N, drawn]─ top_n ─┘                  outp ─ decision
 vcm_in ─[sar_vcm_buffer]─ vcm (VCM switches and top-plate switches of both arrays)
 clk ─[kit clock buffer]─[sar_logic]─ sample, boost, hold, cmp_clk, ref/gnd controls ─[kit buffers]─ arrays
 calibrate ──────────────────┘  └─ data[9:0], valid, calibrated
                                └─ trim[5:0] ─[sar_offset_trim on top_p and top_n]
```

| Block | Contents | Guide |
|---|---|---|
| sar_bootstrap | Boost capacitor and its switches, one input switch for each capacitor group, body reset ordered by a latch in the cell | Bootstrapped input switch |
| sar_cdac | 512 cap_mim_m3_1 units of 2 µm x 2 µm in a common-centroid array with a dummy ring, nine three-way drivers, the dummy's VCM switch and the top-plate switch | Binary CDAC array |
| sar_cdac_control | Break-before-make gates of the drivers (kit cells) | Binary CDAC array |
| sar_comparator | Double-tail dynamic comparator with a pfet_01v8_lvt pair in its own n-well | Double-tail comparator |
| sar_offset_trim | Bridged binary array of the arrays' own MIM unit on top_p, with a replica load on top_n, that shifts the comparator's threshold by trim[5:0] in the charge domain | Offset trim |
| sar_vcm_buffer | Flipped voltage follower with a level shift, standing current and 90 pF of decoupling | Flipped-voltage-follower VCM buffer |
| sar_logic | 16-state conversion control with a fallback for a missing decision, and the offset search | SAR conversion logic |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin_p, vin_n | input | Differential input, ±1.2 V full scale around 0.6 V |
| vref | input | 1.2 V reference, drawn for the capacitor steps |
| vcm_in | input | 0.6 V common mode, buffered inside |
| clk | input | 32 MHz clock, 16 cycles per conversion |
| rst_n | input | Low holds the idle state |
| enable | input | High to convert, synchronised inside |
| calibrate | input | High at reset release, or rising while idle, to search the comparator's offset trim, synchronised inside |
| data[9:0] | output | Result, offset binary, loaded at the start of state 15 |
| valid | output | High for state 15 of each conversion |
| calibrated | output | High once a trim search has ended, low during a search and after reset |
| trim[5:0] | output | The trim code in use, read back from the logic, 32 after reset |
| vdd, vss | supply | 1.62 V to 1.98 V |

A code of 512 is a zero differential input, and one code is 2.34 mV (2.4 V / 1024). The input is vin_p − vin_n.

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Junction temperature | -40 C | 27 C | 125 C |
| VREF (through 10 Ω) | | 1.2 V | |
| vcm_in (through 50 Ω) | | 0.6 V | |
| Input source impedance, each input | | 100 Ω | |
| Clock | | 32 MHz, 0.5 ns edges | |
| Conversion rate | | 2 MS/s | |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The SNDR row is judged at 125 C and 1.62 V on each of the three process corners.

## Power-up and conversion

Apply VREF with or after vdd, never more than 0.3 V above it. A reference that stands while vdd is still low turns on the arrays' VREF drivers, whose gates then sit at ground, and the VCM swing that follows at power-up drives the comparator's tail 0.4 V below ground (note 'Comparator tail below ground when VREF stands before vdd'). Hold rst_n low for at least 540 ns from the start of the supply ramp, as the testbenches do. The first track then starts two to three clock cycles after rst_n rises with enable high, and the first conversion after reset is a warm-up whose code should not be used. The VCM buffer settles to within half an LSB 1222 ns after the ramp starts at ss_cold (925 ns at tt, vcm_startup), so the second conversion, which samples about 1250 ns after the ramp starts, is the first one to use.

Each conversion takes 16 clock cycles. The arrays track in states 0 to 3 and sample at the start of state 4, when the top plates open first, then the input switches, then the bottom plates move to VCM. The comparator decides D9 in state 5 with no switching, and each decision D(k+1) then moves capacitor k. D0 moves nothing. data is loaded and valid rises at the start of state 15, when every bottom plate is parked at VCM. A comparison that has not finished by the falling edge of clk is taken as 0, so a metastable decision costs one LSB at most and the conversion always ends on time. With enable low the converter idles with its plates at VCM and its comparator in reset.

## Offset calibration

The converter trims its zero-input offset in the foreground. The trim (sar_offset_trim) is a bridge of the arrays' own MIM unit on top_p. While the arrays track, its six binary groups sit on VCM, and after the top plates open each group moves to ground for a bit of 1 or to VREF for a bit of 0, so top_p falls by one step for each code above 32. A replica on top_n gives both plates the same load. The step and the range are MIM ratios times VREF, so they hold over process and temperature. The comparator's own offset moves with temperature, so on a die with mismatch a code found at one end of the junction range and held at the other fails to stay within half an LSB. Calibrate again once the junction temperature has moved.

Each comparison of the search is the first decision of a zero-input conversion made inside the converter. hold stays high, so the input switches stay open and every bottom plate sits on VCM. The top plates track for one clock cycle, float for half a cycle while the trim moves, and then the comparator decides. The logic searches the six bits from the most significant down, each from the majority of three comparisons, two clock cycles a comparison. A tone on the input during the search does not reach the comparator.

| Sequence | Search starts | First comparison | calibrated rises | First conversion tracks |
|---|---|---|---|---|
| calibrate high when rst_n rises | 47th rising edge of clk after the release | 49th edge, more than 1500 ns after the release | 85th edge | 86th edge |
| calibrate rising while idle | 3rd rising edge after the rise | 5th edge | 41st edge (1281 ns) | next edge with enable high |

With rst_n released 540 ns after the supply ramp starts, the first comparison comes after the VCM buffer has settled (2000 ns, the vcm_startup limit). With calibrate low at reset release the trim sits at its middle code (32), calibrated stays low, and the conversions start at once. rst_n returns the trim to 32. These sequences come from the logic testbench on the RTL (guide 'SAR conversion logic').

trim[5:0] are read back on the macro's pins. A search that ends at code 0 or 63 means that the offset may lie beyond the trim's range, so the residual can be larger than half an LSB.

| Calibration figure (row) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Residual offset after the search, worst of 8 mismatch samples (calibrated_offset, project) | at most 1.17 mV | 0.475 mV | | |
| Residual after searches with 8 mV in series, worse of the two (calibrated_offset_shifted, project) | at most 1.17 mV | 0.451 mV | 0.217 mV | 0.229 mV |
| Residual of the +8 mV code held at the other end of the junction range, with an offset that does not move with temperature (calibrated_offset_drift, project) | at most 1.17 mV | 0.428 mV at 125 C | 0.146 mV at 125 C | 0.205 mV at -40 C |
| Trim range, smaller end (trim_range, project) | at least 12 mV | 15.86 mV | 16.01 mV | 15.57 mV |
| Largest trim step (trim_step, project) | at most 0.6 mV | 0.512 mV | 0.529 mV | 0.503 mV |
| Smallest trim step (not judged) | | 0.511 mV | 0.450 mV | 0.502 mV |
| Trim level 12 ns after it moves, from its final value (trim_settling, project) | at most 0.6 mV | | 0.0024 mV | |
| Zero-input code after a calibration with a full-scale 1 MHz tone on the input, distance from 512, worst of 8 samples (calibrated_code, project) | at most 1 LSB | 1 LSB (511 in every sample) | | |
| Residual after a search on the model with the comparator's noise, worst of 10 samples (calibrated_offset_model, project) | at most 1.17 mV | 0.478 mV | 0.521 mV | 0.481 mV |

The transistor figures come from the calibration bench (benches/calibration.sp) of the CI run of 2026-12-25, on the schematic of the trim and the comparator with both arrays extracted. The bench holds the comparator with its real next stage, both arrays with their bottoms on VCM, the trim, the top level's phase cells and the logic through d_cosim, with VCM from a source. The logic's power-up count runs on a fast clock, so each search starts on an idle converter. An input in series with the converter's input is a step of each array's VCM level that comes with the trim's move, so it reaches the comparator through the arrays' own attenuation (0.926 at tt and 0.952 at ss_cold). Each residual is the input at which the decision turns over with the code found, by bisection to 12 µV, and every figure here is referred to the converter's input. The trim's range and step come from one transient that steps all 64 codes and reads topn − topp at the end of each hold. The drift row holds the code of the +8 mV search while the run moves to the other end of the junction range, and the comparator's decision time 5 mV past the threshold moved with it (1.076 ns at 27 C to 1.202 ns at 125 C at tt, 1.474 ns to 1.642 ns at ss_cold, 0.991 ns at 125 C to 0.748 ns at -40 C at ff_hot), which shows that the change of temperature took effect. The calibrated_code row comes from the offset bench, and trim_settling from the trim's block bench (guide 'Offset trim'). The model row runs a search on the model after its linearity records, with the sample's offset, the corner's trim step and the comparator's noise, and refers what the code leaves of the offset to the input.

The offset bench converts the zero input once, raises calibrate while a full-scale 1 MHz tone is on the input, removes the tone at a zero crossing after the search and converts the zero input again. The untrimmed codes of its 8 samples run from 508 to 513, and every calibrated code is 511, so after the calibration the zero input lies within one LSB below the 511/512 transition in every sample.

## Performance

Every figure below comes from the last CI run of 2026-12-25 (`.ci/run` on a clean clone, README, Run times). "Transistors" means the whole converter or the block at transistor level with the CDAC extracted from its layout (capacitance only) and the other blocks as schematics. "Model" means the real-number model, whose parameters come from block runs of those same netlists at the same corner and mismatch sample. A limit marked "project" is a row of the design review, not of the specification, and "stretch" rows gate nothing.

| Row | Limit | tt | ss_cold | ff_hot | From | Bench |
|---|---|---|---|---|---|---|
| DC error of eight inputs, -0.9 to +0.9 FS (dc_transfer_typical, dc_transfer) | at most 2 LSB | 0.801 LSB | 1.199 LSB | 1.000 LSB | transistors | convert_dc |
| Offset sigma before calibration, 8 samples (offset_sigma, stretch) | none | 4.05 mV | | | transistors | offset |
| Decision time at 1.2 mV (comparator_decision) | at most 3 ns | | 1.588 ns for a decision that follows another (D9, the first decision after the idle states, is slower and is not in this figure) | 1.026 ns (not judged) | transistors | comparator |
| VCM loop phase margin (vcm_phase_margin) | at least 55 deg | 66.2 deg | 68.3 deg | 65.9 deg | transistors | vcm_loop |
| VCM error 25 ns after the largest step (vcm_settling) | at most 1.17 mV | 0.561 mV | 0.540 mV | 0.329 mV | transistors | vcm_step |
| VCM start-up from the supply ramp (vcm_startup) | at most 2000 ns | 925 ns | 1222 ns | 726 ns | transistors | vcm_step |
| Power at 2 MS/s (power) | at most 0.7 mW | 0.428 mW, not signed off: the run's code check failed | | | transistors, routed logic | power |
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
| Capacitor ratio error (cdac_ratio, project) | at most 0.1 LSB | 0.020 LSB | 0.017 LSB | 0.024 LSB | extracted layout | cdac_ac |
| Calibration rows | | section Offset calibration | | | transistors and model | calibration, offset, offset_trim, model_linearity |
| Logic testbench failures (logic_bench) | 0 | 0 | | | RTL in Icarus | logic |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL in Icarus | logic |
| Setup slack, routed, slow corner, 5% derate (logic_setup_slack) | at least 0 ns | 0.008 ns | | | routed logic | logic_flow |
| Hold slack, routed, fast corner, 5% derate (logic_hold_slack) | at least 0 ns | 0.207 ns | | | routed logic | logic_flow |
| Routing violations (logic_route) | 0 | 0 | | | routed logic | logic_flow |

The SNDR, ENOB and DNL columns name the process corner. SNDR is taken at 125 C and 1.62 V on each of them, and ENOB at 125 C with the corner's supply. ENOB is referred to full scale, (SNDR − 1.76 dB + 0.5 dB)/6.02 for the -0.5 dBFS tone. The comparator noise in these records is an estimate from .noise (guide 'Real-number model'), 0.13 mV to 0.24 mV rms at the comparator input over the corners. The best SNDR of the thirty samples is 61.09 dB.

The logic rows run once, because logic simulation has no process corner and the flow times its own corners (ss, 1.60 V, -40 C for setup and ff, 1.95 V, -40 C for hold). The planted faults of the sign-off are caught in the CI run: capacitor 7 built from 127 units (dnl_nominal), the VCM buffer without its compensation (vcm_phase_margin), the two arrays' controls swapped for one bit (logic_bench), the trim driven the wrong way round (calibrated_offset_shifted), and one unit of the drawn array wired to its neighbour (LVS).

The block figures below come from the CI run before the trim was built (commit 13afad6) and were not read again from the last run.

| Block figure at the corner (no mismatch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Capacitor 8, extracted, array P | 2553 fF | 3064 fF | 2111 fF |
| Comparator noise at its input, estimate | 0.177 mV | 0.132 mV | 0.241 mV |
| Comparator delay at 1 mV | 1.06 ns | 1.65 ns | 0.80 ns |
| Sampler HD2 and HD3, array P, -0.5 dBFS at 0.996 MHz | -106 dB, -124 dB | -102 dB, -121 dB | -102 dB, -96 dB |
| Model SNDR at the corner itself | 61.25 dB | 61.41 dB | 60.88 dB |


## Changes from the published design

The conversion follows 'A 10-bit 10MS/s differential straightforward SAR ADC'. Its Section 4 and Table 1 report a 0.18 µm part at 1.8 V and 10 MS/s with 59.5 dB of SNDR, 67.1 dB of SFDR and 0.52 mW, with no temperature or supply range given, and its Section 3 gives 29 fF unit capacitors. This design keeps its switching, its bottom-plate sampling and its 256-unit largest capacitor, runs at 2 MS/s, and changes the following for SKY130 and the telemetry's conditions.

| Change | Reason |
|---|---|
| -40 C to 125 C and 1.62 V to 1.98 V | A processor's junction range and supply spread, where the published design gives its results at 1.8 V alone. The slow, cold, low corner sets the switches and the comparator, and the hot corner sets the sampler's distortion and the comparator's noise. |
| Bootstrapped input switches | At ss, 1.62 V and -40 C a transmission gate passing 0.6 V has its pMOS off and about 0.3 V of overdrive on its nMOS. The boosted gate keeps about 0.85·vdd across the switch over the whole input range. |
| pfet_01v8_lvt comparator pair | With the top plates at 0.6 V a pfet_01v8 pair sits below threshold at ss_cold. |
| cap_mim_m3_1 unit of 2 µm x 2 µm (10 fF at tt with its wiring, against 29 fF) | kT/C sets no useful floor (0.05 mV at 3.8 pF and 125 C), so matching sets the unit. The kit's model gives the unit a sigma of 0.47 %·µm divided by its side, 0.24 % at 2 µm, and the model's capacitor runs show that spread (capacitor 8 within 0.013 % over ten samples). The unit was kept at 2 µm for the margin to the DNL limit and for half the switching charge of a 3 µm unit. |
| Three delay cells between the comparator's OR and ready | The routed logic needs the decision ahead of ready by the register's setup plus its capture mux at the slow corner. |
| Fallback for a missing decision | A ready that has not risen by the falling edge of clk takes the bit as 0, so a metastable comparison never stalls a conversion. |

## Plots

![DC error at each corner](dc_error.png)

![Model spectrum at 125 C and 1.62 V](spectrum.png)

![DNL and INL of the model](linearity.png)

![Drawn sar_cdac](sar_cdac_layout.png)

The first three plots are made by `make plots` (doc/make_plots.py) from the run folders of the last `signoff run signoff/sar_adc.toml`, here those of the last CI run. The DC errors are the transistor runs of convert_dc, the spectrum is the worst of the thirty model records at 125 C and 1.62 V (ff, sample 4, 60.77 dB), and DNL and INL come from the model's code-density record at tt with no mismatch sample, whose DNL reads in steps of about 0.13 LSB because the ramp holds about eight conversions per code. The layout plot is made by `make doc/sar_cdac_layout.png`.

## Open items

The power row is not signed off. In the power bench, which simulates the routed logic at transistor level, one decision of the second conversion (D4, +21 mV at the comparator) was taken as late and as 0, although ready came 1.3 ns after the decision, so the code read 655 for 665.6 and the bench's code check stopped it (note 'Power bench takes one decision as late with the reworked logic'). The run measured 0.428 mW. The RTL through d_cosim converts every input of convert_dc within 1.2 LSB at every corner in the same CI run. The cause in the routed netlist is not found, and the row stands in `signoff/pending`. The flow's setup slack on the decision path is 0.008 ns, against 0.143 ns before the search was reworked.

The project row gate_stress_ff_hot reaches 2.074 V at ff_hot against 1.98 V. The supply at that corner is itself 1.98 V, and the offset trim (2.074 V), the comparator's clock-edge overshoot (2.067 V), the CDAC drivers (2.045 V) and the bootstrap cell (2.036 V) all go a few tens of millivolts past it. The row carries three recorded attempts and stands in `signoff/pending` as out of reach, printed with its best figure.

The calibration bench took 41 min of the CI's CPU and the offset bench about 45 min more than before, against the plan's 20 min and 12 min, and the whole CI took 288.5 CPU minutes against 180 (README, Run times). `signoff run signoff/sar_adc.toml` ends in SIGNOFF OPEN, which is not a sign-off.
