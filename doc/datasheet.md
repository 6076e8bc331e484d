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

The converter trims its zero-input offset in the foreground. The trim (sar_offset_trim) is a bridge of the arrays' own MIM unit on top_p. While the arrays track, its six binary groups sit on VCM, and after the top plates open each group moves to ground for a bit of 1 or to VREF for a bit of 0, so top_p falls by one step for each code above 32. A replica on top_n gives both plates the same load. The step and the range are MIM ratios times VREF, so they hold over process and temperature, and a code found at one temperature still serves at the other end of the junction range.

Each comparison of the search is the first decision of a zero-input conversion made inside the converter. hold stays high, so the input switches stay open and every bottom plate sits on VCM. The top plates track for one clock cycle, float for half a cycle while the trim moves, and then the comparator decides. The logic searches the six bits from the most significant down, each from the majority of three comparisons, two clock cycles a comparison. A tone on the input during the search does not reach the comparator.

| Sequence | Search starts | First comparison | calibrated rises | First conversion tracks |
|---|---|---|---|---|
| calibrate high when rst_n rises | 47th rising edge of clk after the release | 49th edge, more than 1500 ns after the release | 85th edge | 86th edge |
| calibrate rising while idle | 3rd rising edge after the rise | 5th edge | 41st edge (1281 ns) | next edge with enable high |

With rst_n released 540 ns after the supply ramp starts, the first comparison comes after the VCM buffer has settled (2000 ns, the vcm_startup limit). With calibrate low at reset release the trim sits at its middle code (32), calibrated stays low, and the conversions start at once. rst_n returns the trim to 32. These sequences come from the logic testbench on the RTL (guide 'SAR conversion logic').

trim[5:0] are read back on the macro's pins. A search that ends at code 0 or 63 means that the offset may lie beyond the trim's range, so the residual can be larger than half an LSB.

| Calibration figure (row) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
@TABLE@

@NOTE@

## Performance

Every figure below comes from the last CI run of 2026-12-25 (`.ci/run` on a clean clone, README, Run times). "Transistors" means the whole converter or the block at transistor level with the CDAC extracted from its layout (capacitance only) and the other blocks as schematics. "Model" means the real-number model, whose parameters come from block runs of those same netlists at the same corner and mismatch sample. A limit marked "project" is a row of the design review, not of the specification, and "stretch" rows gate nothing.

| Row | Limit | tt | ss_cold | ff_hot | From | Bench |
|---|---|---|---|---|---|---|
| DC error of eight inputs, -0.9 to +0.9 FS (dc_transfer_typical, dc_transfer) | at most 2 LSB | 1.000 LSB | 1.000 LSB | 1.002 LSB | transistors | convert_dc |
| Offset sigma, 8 samples (offset_sigma, stretch) | none | 2.73 mV | | | transistors | offset |
| Decision time at 1.2 mV (comparator_decision) | at most 3 ns | | 1.557 ns | 1.016 ns (not judged) | transistors | comparator |
| VCM loop phase margin (vcm_phase_margin) | at least 55 deg | 66.2 deg | 68.3 deg | 65.9 deg | transistors | vcm_loop |
| VCM error 25 ns after the largest step (vcm_settling) | at most 1.17 mV | 0.561 mV | 0.540 mV | 0.329 mV | transistors | vcm_step |
| VCM start-up from the supply ramp (vcm_startup) | at most 2000 ns | 925 ns | 1222 ns | 726 ns | transistors | vcm_step |
| Power at 2 MS/s (power) | at most 0.7 mW | 0.418 mW | | | transistors, routed logic | power |
| SNDR at 125 C and 1.62 V, worst of 10 samples (sndr) | at least 56 dB | 60.91 dB | 60.96 dB | 60.71 dB | model | model_spectrum |
| ENOB at 125 C (enob_hot, stretch) | at least 9.3 bits | 9.933 | 9.941 | 9.916 | model | model_spectrum |
| SFDR (sfdr, stretch) | at least 68 dB | 82.85 dB | 83.11 dB | 83.43 dB | model | model_spectrum |
| DNL, worst of 10 samples (dnl) | at most 0.9 LSB | 0.409 LSB | 0.409 LSB | 0.487 LSB | model | model_linearity |
| Missing codes, 10 samples (missing_codes) | 0 | 0 | 0 | 0 | model | model_linearity |
| DNL without a mismatch sample (dnl_nominal, project) | at most 0.9 LSB | 0.359 LSB | | | model | model_linearity |
| Model against transistor codes (model_agreement) | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | model and transistors | model_dc |
| Gate-oxide voltage of every device of the analog blocks, stress_v (gate_stress, project) | at most 1.98 V | 1.874 V | 1.845 V | |
| The same at ff_hot (gate_stress_ff_hot, project, out of reach) | at most 1.98 V | | | 2.071 V, not met |
| VCM error at the compared sampling instants of model_dc (model_dc_bias, project) | at most 1.17 mV | 0.220 mV | 0.874 mV | 0.334 mV | transistors | convert_dc |
| Decision lead over ready (ready_lead, project) | at least 0.36 ns | | 1.044 ns | 0.922 ns | transistors | comparator |
| Capacitor ratio error (cdac_ratio, project) | at most 0.1 LSB | 0.020 LSB | 0.017 LSB | 0.024 LSB | extracted layout | cdac_ac |
| Logic testbench failures (logic_bench) | 0 | 0 | | | RTL in Icarus | logic |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL in Icarus | logic |
| Setup slack, routed, slow corner, 5% derate (logic_setup_slack) | at least 0 ns | 0.143 ns | | | routed logic | logic_flow |
| Hold slack, routed, fast corner, 5% derate (logic_hold_slack) | at least 0 ns | 0.209 ns | | | routed logic | logic_flow |
| Routing violations (logic_route) | 0 | 0 | | | routed logic | logic_flow |

The SNDR, ENOB and DNL columns name the process corner. SNDR is taken at 125 C and 1.62 V on each of them, and ENOB at 125 C with the corner's supply. ENOB is referred to full scale, (SNDR − 1.76 dB + 0.5 dB)/6.02 for the -0.5 dBFS tone. The comparator noise in these records is an estimate from .noise (guide 'Real-number model'), 0.13 mV to 0.24 mV rms at the comparator input over the corners. The best SNDR of the thirty samples is 61.11 dB, and no record reaches code 0 or 1023 (lowest 22, highest 999).

The logic rows run once, because logic simulation has no process corner and the flow times its own corners (ss, 1.60 V, -40 C for setup and ff, 1.95 V, -40 C for hold). The planted faults of the sign-off are caught: capacitor 7 built from 127 units gives a DNL of 1.178 LSB and 2 missing codes on the model at tt, the VCM buffer without its compensation 32.8 deg of phase margin, the two arrays' controls swapped for one bit 613 failed checks, and one unit of the drawn array wired to its neighbour fails LVS.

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

The comparator's offset trim is not built, so the calibration sequence runs in the logic but moves nothing in the comparator, and the calibration's rows wait for the trim (section Offset calibration). The project row gate_stress_ff_hot reaches 2.071 V at ff_hot against 1.98 V. The supply at that corner is itself 1.98 V, and the comparator's clock-edge overshoot (2.071 V), the CDAC drivers (2.047 V) and the bootstrap cell (2.039 V) all go a few tens of millivolts past it. The row carries three recorded attempts and stands in `signoff/pending` as out of reach, printed with its best figure. Until the trim is built, `signoff run signoff/sar_adc.toml` ends in SIGNOFF OPEN, which is not a sign-off.
