# Real-number model

The model (rtl/sar_adc_model.sv) is the analog part of the converter written as its equations in SystemVerilog reals: the sampler, both capacitor arrays with their settling, and the comparator. It runs in Icarus Verilog with the real conversion logic (rtl/sar_logic.sv), so every record goes through the same state machine, fallback and capacitor controls as the transistor converter. Every parameter comes from block simulations that the model bench runs at its own corner and mismatch sample, in one ngspice process, just before the record.

## Equations

The bottom plates of each array track the input through the bootstrapped switches while hold is low. During an offset search hold stays high, the input switches stay open, and the bottom plates sample VCM. A first-order lag whose time constant depends on the input level gives the sampled voltage at the falling edge of sample:

v_s = v_in − (τ0 + τ1·x + τ2·x²)·dv_in/dt, with x = v_in − VCM

A constant τ0 is only a delay. τ1 and τ2 carry the sampler's second and third harmonics. The testbench's source gives its value and slope once a clock period, 1 ps before each rising edge that can end a track, and the model carries the value on to the edge.

After the hold, each top plate floats with the charge it held at the sampling instant. A plate k that moves from one level to another (VCM, VREF or ground) moves its top plate by C_k·ΔV/C_total, where C_total is the sum of the ten capacitors and the top plate's own parasitic. The top plate of array P is therefore

v_top = VCM + Σ C_k·(v_k − v_s)/C_total − Σ r_k·exp(−(t − t_k)/τ_k)

where r_k is the part of plate k's last moves that has not settled. Each move adds s_k·C_k·ΔV/C_total to r_k, after decaying what was left. The share s_k and the time constant τ_k are fitted to the tail of the step from 10 ns after the edge, where the next decision falls, so the first nanoseconds after a move are not modelled.

The offset trim's units on topp move at the hold, so while the plates float topp carries one more term, −trim_step·(trim − 32). trim_step is the shift of topn − topp per code, and it follows the code while the plates float, as the trim's drivers do.

The comparator compares topn − topp at the rising edge of cmp_clk, less its offset, plus Gaussian noise drawn from a seeded generator. During a search the arrays sample VCM, so each comparison sees the offset, the trim and the noise alone. It decides after

t_d = t_1mV + τ_r·ln(1 mV/|v|), at least the delay at 120 mV,

and ready follows the decision by the delay of the OR and the three delay cells. A decision that would come after the falling edge of cmp_clk never arrives, and the logic's fallback takes the bit as 0.

## Parameters

The model reads one `name value` line for each parameter from the file given by `+parameters=FILE` and stops on a missing or unknown name. Times are in ns, capacitances in fF, voltages in V. trim_step (V per trim code at the comparator input) alone may be left out by a record that keeps the trim at its middle code, and the model stops as soon as the trim leaves code 32 without it. The model benches always give it, and the logic testbench gives it from its own parameter file.

| Parameter | Meaning | Block run (benches/model) |
|---|---|---|
| vref, vcm | Reference levels | Corner's parameters |
| cap_p0 to cap_p9, cap_n0 to cap_n9 | Capacitors 0 to 8 and the dummy of each array | cdac.cir: .ac at 1 MHz of the extracted sar_cdac, both instances with their own mismatch, each bottom plate in turn with the top plate held |
| parasitic_p, parasitic_n | Top plate's capacitance less the ten capacitors | cdac.cir: .ac into the top plate, with the comparator in reset, the top-level wire and the trim at code 32 as after a hold |
| offset | Comparator input at which the decision changes | comparator.cir: ten steps of bisection with alterparam over ±20 mV, both arrays and the trim at code 32 as load |
| trim_step | Shift of topn − topp per trim code | trim.cir: the trim with both arrays, the comparator and the wires, held at codes 0 and 63, the difference of the two shifts over 63 |
| noise | Comparator noise, rms at the input, an estimate | noise.cir: .noise of the comparator with its first stage held at the second stage's threshold |
| delay_1mv, regen_tau, delay_min | Decision delay against input | comparator.cir: transient at 1.2, 12 and 120 mV above the offset |
| ready_lag | Decision to ready | the same three transients |
| lag_p0 to lag_p2, lag_n0 to lag_n2 | Sampler lag coefficients | sampler.cir: both sar_bootstrap cells tracking the spectrum record's own tone (-0.5 dBFS at 0.9956 MHz, written into the deck from the record's constants) into their arrays for 1.1 µs, fitted from 100 ns |
| settle_tau_p0 to 9, settle_share_p0 to 9 (and _n) | Settling of each capacitor | settling.cir: sar_dac of each array with its break-before-make gates, kit buffers and the VCM buffer, capacitors 8 to 0 switched one per clock period |

The dummy moves only at the hold, through a switch of capacitor 0's size, so it takes capacitor 0's settling.

## Comparator noise

ngspice has no periodic noise analysis, so the comparator noise is an estimate from .noise. The bench copies the comparator with its first-stage outputs (di_p, di_n) as two more ports and every device unchanged, holds the clock high so the tail is fully on, and holds di_p and di_n with voltage sources at the threshold of the second stage's input devices (MIN1, from their operating point). The noise output is the difference of the currents through those sources, and .noise refers it to the input. The first stage integrates for T, the time from the clock edge until di_p reaches that threshold in the 1.2 mV transient. The estimate is

σ² = ∫ S_in(f)·sinc²(f·T) df, from 1 kHz to 100 GHz,

which is S_in/(2T) for white noise. The copy draws its own mismatch, so the noise run and the offset run do not share one sample.

## Benches

| Bench | Record | Figures |
|---|---|---|
| model_dc | The transistor converter (benches/model/converter.cir, supplies standing from the start and every bias from the operating point) and the model without noise, on the eight DC inputs of convert_dc | transistor and model codes, code_difference_lsb, vcm_error_mv (VCM at the sampling instant of each compared conversion against its operating point, worst of eight) |
| model_spectrum | 4096 conversions of a coherent tone (2039 cycles) at -0.5 dBFS | sndr_db, sfdr_db, thd_db, enob, offset_mv, lowest_code, highest_code |
| model_linearity | A ramp from -1.23 V to +1.23 V over 8192 conversions, run with noise and again without, then an offset search with calibrate high at reset and the comparator's noise on | dnl_lsb, inl_lsb, noiseless_dnl_lsb, missing_codes (from the pass without noise), calibrated_code, calibrated_offset_mv (the sample's offset less trim_step·(code − 32), referred to the input) |

Each bench also prints the block figures: the comparator's offset and noise (both referred to the converter's input through the top plates' attenuation, about 0.96), its integration time and delay at 1 mV, each sampler's HD2 and HD3 from a Fourier fit of the tracked tone, and the largest settling residue 27 ns after a move. The model is run without comparator noise in model_dc, because ngspice devices are silent in a transient. ENOB is referred to full scale, (SNDR − 1.76 dB − the tone's level in dBFS)/6.02.

You can run one bench at one corner with, for example:

```
signoff sim signoff/sar_adc.toml model_spectrum --corner tt
```

The command is `python3 benches/model_bench.py spectrum` (or dc, linearity) and needs the sign-off environment ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and the corner's values). It writes every deck, log and record into $SIGNOFF_DIR and exits non-zero when a simulation, a fit or a record fails.

## Results

The last CI run of 2026-12-25 gives an SNDR of 60.77 dB to 61.11 dB over the thirty records at 125 C and 1.62 V, a DNL of at most 0.49 LSB with no missing code over the thirty code-density records, and model codes within 1 LSB of the transistor codes at every corner (0 LSB at ss_cold). The datasheet ('SAR ADC datasheet', Performance) has the full table.

The ramp holds about eight conversions per code, so the DNL reads in steps of about 0.13 LSB, and most of the figure is that step. The capacitor spread that the kit's model draws (0.24 % per unit) is too small to show beside it. The capacitor 7 fault, one unit short, gives 1.178 LSB and 2 missing codes at tt.

## Run time

The block runs took about 20 s of CPU at ss_cold when first timed, and a 4096-conversion record about 4 s in Icarus. A whole model_spectrum run takes about 25 s and a model_linearity run, with its two records of 8192 conversions, about 40 s (`signoff sim` at ss_cold, 2026-12-25). model_dc is dominated by the transistor conversions and took 13.6 min of CPU at tt.
