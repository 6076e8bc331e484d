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

The converter tracks in states 0 to 3 and holds in state 4, when the top plates open first, then the input switches, then the bottom plates move to VCM. The comparator decides D9 in state 5 with no switching, and each decision D(k+1) then moves capacitor k. D0 moves nothing. In state 15 the result is loaded and every bottom plate is parked at VCM. The boosted gate of the input switches is applied one cycle after tracking starts, so the plates have moved close to the input before the gate rises above vdd.

## Results

Every figure below comes from `signoff sim` or `signoff run` on the schematic (no block is drawn yet). The whole converter runs with every analog block at transistor level and the logic in ngspice through d_cosim, except the power bench, which simulates the synthesised gates at transistor level.

| Figure | Limit | Corner | Value | Source and run |
|---|---|---|---|---|
| DC error of eight inputs | ±2 LSB | tt | see below | schematic, convert_dc |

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
