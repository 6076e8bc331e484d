# SAR ADC

This IP is a 10-bit, 2 MS/s differential successive-approximation ADC on SKY130 for power-management telemetry. It digitizes on-die thermal-sensor and rail-droop voltages from -40 to 125 C and from 1.62 V to 1.98 V. The input is sampled on the bottom plates of two binary capacitor arrays through bootstrapped switches. The conversion uses VCM-based switching: the MSB is decided with no switching, and each later decision moves one capacitor of each array from VCM to VREF or ground. A double-tail comparator decides, a flipped-voltage-follower buffer supplies VCM, and SystemVerilog logic on sky130_fd_sc_hd runs the 16-state conversion.

```
 vin_p ─[sar_bootstrap]─ bot_p* ─[sar_cdac P]─ top_p ─┐
                                                      ├─[sar_comparator]─ outp, outn ─[OR, 2 delay cells]─ ready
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

After power-up, hold rst_n low for at least 540 ns from the start of the supply ramp. The VCM buffer needs that long to settle (1220 ns to within 1.17 mV at ss_cold from the vdd ramp, vcm_step on 2026-12-24, with reset released at 540 ns in every converter bench), and the first conversion after reset is a warm-up whose code is not used.

## Results

Every figure below comes from the schematic (no block is drawn yet), from single `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` runs of 2026-12-25, or from the CI run of that day (`.ci/run` on a clean clone) where the run column says so. The CI run gave the same convert_dc, comparator and power figures. The whole converter runs with every analog block at transistor level and the logic in ngspice through d_cosim, except the power bench, which simulates the synthesised gates at transistor level. A limit marked "project" is a row of the design review, not of the specification.

| Figure | Limit | Corner | Value | Run |
|---|---|---|---|---|
| DC error of eight inputs (dc_transfer_typical) | at most 2 LSB | tt | 0.99 LSB | convert_dc |
| DC error of eight inputs (dc_transfer) | at most 2 LSB | ss_cold, ff_hot | 1.00 LSB, 1.21 LSB | convert_dc |
| Warm-up code and zero-input code | none | tt, ss_cold, ff_hot | 512 and 512 at each | convert_dc |
| Gate-oxide voltage, stress_v (gate_stress, project) | at most 1.98 V | tt, ss_cold, ff_hot | 2.097 V, 2.031 V, 2.072 V, not met | convert_dc |
| Comparator decision for 1.2 mV | at most 3 ns | ss_cold | 1.39 ns (tt 1.00 ns, ff_hot 0.96 ns) | comparator |
| Decision lead over ready (ready_lead, project) | at least 0.36 ns | ss_cold, ff_hot | 0.72 ns, 0.61 ns | comparator |
| Power at 2 MS/s, gate-level logic | at most 0.7 mW | tt | 0.299 mW | power |
| Codes of conversions 2 and 3 in the power bench | within 4 LSB | tt | 665 and 358, errors 0.09 and 0.5 LSB | power |
| VCM loop phase margin | at least 55 deg | tt, ss_cold, ff_hot | 66.2 deg, 68.3 deg, 65.9 deg, one unity-gain crossing each | vcm_loop, CI run |
| VCM error 25 ns after the largest step | at most 1.17 mV | tt, ss_cold, ff_hot | 0.47 mV, 0.55 mV, 0.26 mV | vcm_step, CI run |
| Offset sigma, 8 mismatch samples (stretch) | none | tt | 3.42 mV | offset, CI run |
| M1 drain-source margin of the VCM buffer | none | tt, ss_cold, ff_hot | 0.49 V, 0.47 V, 0.50 V | vcm_loop, CI run |

The DC errors at each corner are those of an ideal quantizer with the zero-input code subtracted, within ±1 LSB at tt and ss_cold and 1.21 LSB at ff_hot. stress_v is not met at any corner and stands in `signoff/pending`. The bootstrap cell's own figures are in the block guide 'Bootstrapped input switch' and the VCM buffer's in the block guide 'Flipped-voltage-follower VCM buffer', both in the doc folder; those were run on 2026-12-24, before the VREF switches of the CDAC were widened by a quarter.

## Run times

One ngspice process runs each bench at one corner on one thread. CPU times of 2026-12-25 on this machine:

| Bench | CPU time per corner |
|---|---|
| convert_dc | 12.3 min at ss_cold, 12.4 min at tt, 12.5 min at ff_hot |
| power | 14.6 min at tt |
| offset | 3.0 min to 3.5 min per mismatch sample at tt (wall time of one thread in the CI run) |
| vcm_step | 34 s at tt |
| comparator | 13 s |
| vcm_loop | 5 s |

The whole `.ci/run` on a clean clone took 18.3 min of wall time and 78 min of CPU on 8 cores in the first CI run of 2026-12-25, and 20.6 min and 76 min in the second, which shared the machine with one other simulation.

## Design review

The guide 'Design review' in the doc folder lists the findings of the design review, each with the run that covers it and its result. doc/notes/ holds one short note for each design failure met on the way, with its cause and fix.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Yosys, Python 3 with NumPy, SciPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run signoff/sar_adc.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Getting started

On a fresh machine, this command builds the netlists and the logic and converts the warm-up, the zero input and eight DC inputs at the typical corner, printing each code and its error:

```
make dc
```

This command installs the Python packages if they are missing and runs the measurement tests:

```
make test
```

`bash .ci/run` runs the whole continuous-integration job: the build, the tests, `signoff run` and the list of open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf-cell schematics; `make_sar_cdac.py` writes `sar_cdac.sch` |
| spice | Top level and the d_cosim wrapper of the logic |
| rtl | Conversion logic, the d_cosim build script and the gate-netlist converter |
| benches | ngspice testbenches, and the writer of the gate-oxide stress measures |
| sar_measure | Measurement code (codes, DC error, offset) |
| tests | pytest tests of the measurement code, with their cases |
| signoff | Sign-off configuration, the copy of the locked limits and the pending list |
| doc | Design review, block notes and design-failure notes |
