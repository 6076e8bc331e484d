# SAR ADC datasheet

The sar_adc is a 10-bit, 2 MS/s differential successive-approximation ADC for SKY130. It digitizes on-die thermal-sensor and rail-droop voltages for a processor's power controller and works from -40 C to 125 C junction temperature and from 1.62 V to 1.98 V supply. The input is sampled on the bottom plates of two binary capacitor arrays through bootstrapped switches. The conversion uses VCM-based switching: the MSB is decided with no switching, and each later decision moves one capacitor of each array from VCM to VREF or to ground, so the largest capacitor is 256 units. A double-tail comparator decides, a flipped-voltage-follower buffer supplies VCM, and SystemVerilog logic on sky130_fd_sc_hd runs the 16-state conversion.

## Block diagram

```
 vin_p ─[sar_bootstrap]─ bot_p* ─[sar_cdac P, drawn]─ top_p ─┐
                                                             ├─[sar_comparator]─ outp, outn ─[OR, 3 delay cells]─ ready
 vin_n ─[sar_bootstrap]─ bot_n* ─[sar_cdac N, drawn]─ top_n ─┘                  outp ─ decision
 vcm_in ─[sar_vcm_buffer]─ vcm (VCM switches and top-plate switches of both arrays)
 clk ─[kit clock buffer]─[sar_logic]─ sample, boost, hold, cmp_clk, ref/gnd controls ─[kit buffers]─ arrays
                              └─ data[9:0], valid
```

| Block | Contents | Guide |
|---|---|---|
| sar_bootstrap | Boost capacitor and its switches, one input switch for each capacitor group, body reset ordered by a latch in the cell | Bootstrapped input switch |
| sar_cdac | 512 cap_mim_m3_1 units of 2 µm x 2 µm in a common-centroid array with a dummy ring, nine three-way drivers, the dummy's VCM switch and the top-plate switch | Binary CDAC array |
| sar_cdac_control | Break-before-make gates of the drivers (kit cells) | Binary CDAC array |
| sar_comparator | Double-tail dynamic comparator with a pfet_01v8_lvt pair in its own n-well | Double-tail comparator |
| sar_vcm_buffer | Flipped voltage follower with a level shift, standing current and 90 pF of decoupling | Flipped-voltage-follower VCM buffer |
| sar_logic | 16-state conversion control with a fallback for a missing decision | SAR conversion logic |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin_p, vin_n | input | Differential input, ±1.2 V full scale around 0.6 V |
| vref | input | 1.2 V reference, drawn for the capacitor steps |
| vcm_in | input | 0.6 V common mode, buffered inside |
| clk | input | 32 MHz clock, 16 cycles per conversion |
| rst_n | input | Low holds the idle state |
| enable | input | High to convert, synchronised inside |
| data[9:0] | output | Result, offset binary, loaded at the start of state 15 |
| valid | output | High for state 15 of each conversion |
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

Hold rst_n low for at least 540 ns from the start of the supply ramp. The VCM buffer needs that long to settle to within half an LSB (vcm_startup, at most 1222 ns at ss_cold from the ramp), and the first track starts two to three clock cycles after rst_n rises with enable high. The first conversion after reset is a warm-up whose code should not be used.

Each conversion takes 16 clock cycles. The arrays track in states 0 to 3 and sample at the start of state 4, when the top plates open first, then the input switches, then the bottom plates move to VCM. The comparator decides D9 in state 5 with no switching, and each decision D(k+1) then moves capacitor k. D0 moves nothing. data is loaded and valid rises at the start of state 15, when every bottom plate is parked at VCM. A comparison that has not finished by the falling edge of clk is taken as 0, so a metastable decision costs one LSB at most and the conversion always ends on time. With enable low the converter idles with its plates at VCM and its comparator in reset.

## Performance

@@RESULTS@@

## Changes from the published design

The conversion follows 'A 10-bit 10MS/s differential straightforward SAR ADC', which reports a 0.18 µm part at 1.8 V and room temperature with 29 fF unit capacitors (Section 4 and Table 1). This design keeps its switching, its bottom-plate sampling and its 256-unit largest capacitor, and changes the following for SKY130 and the telemetry's conditions.

| Change | Reason |
|---|---|
| -40 C to 125 C and 1.62 V to 1.98 V | A processor's junction range and supply spread, where the published design was shown at room temperature and 1.8 V. The slow, cold, low corner sets the switches and the comparator, and the hot corner sets the leakage and the sampler's distortion. |
| Bootstrapped input switches | At ss, 1.62 V and -40 C a transmission gate passing 0.6 V has its pMOS off and about 0.3 V of overdrive on its nMOS. The boosted gate keeps about 0.85·vdd across the switch over the whole input range. |
| pfet_01v8_lvt comparator pair | With the top plates at 0.6 V a pfet_01v8 pair sits below threshold at ss_cold. |
| cap_mim_m3_1 unit of 2 µm x 2 µm (9.3 fF at tt) | kT/C sets no useful floor (0.05 mV at 3.8 pF and 125 C), so matching sets the unit. The plan took 1.42 % per unit from a mismatch of 2.8 %·µm. The kit's model draws 0.47 %·µm / √area (0.24 % for this unit), and the model's capacitor runs show that smaller spread. |
| Three delay cells between the comparator's OR and ready | The routed logic needs the decision ahead of ready by the register's setup plus its capture mux at the slow corner. |
| Fallback for a missing decision | A ready that has not risen by the falling edge of clk takes the bit as 0, so a metastable comparison never stalls a conversion. |

## Plots

![DC error at each corner](dc_error.png)

![Model spectrum at 125 C and 1.62 V](spectrum.png)

![DNL and INL of the model](linearity.png)

![Drawn sar_cdac](sar_cdac_layout.png)

The first three plots are made by `make plots` (doc/make_plots.py) from the run folders of the last `signoff run signoff/sar_adc.toml`, and the layout plot by `make doc/sar_cdac_layout.png`.

## Open items

@@OPEN@@
