# SAR conversion logic

sar_logic runs the converter's 16-state conversion from a 32 MHz clock. It is SystemVerilog for sky130_fd_sc_hd (rtl/sar_logic.sv). A 4-bit state counter sets the track and hold phases and gates the comparator clock. The comparator's ready clocks each decision into a pair of registers that drive the capacitor controls directly, so a capacitor moves as soon as its decision is in. A separate register on the falling edge of clk takes any decision still missing as 0, so a slow comparison never stalls the conversion.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz clock, period 31.25 ns |
| rst_n | input | Asynchronous reset, low holds the idle state |
| enable | input | High to convert, synchronised by two registers |
| ready | input | Delayed OR of the comparator outputs, takes the decision on its rising edge |
| decision | input | Comparator output outp, 1 when vin_p − vin_n is above the threshold |
| sample | output | High while the arrays track (states 0 to 3) |
| boost | output | Boosted gate of the input switches, states 1 to 3 |
| hold | output | High from the sampling instant to the next track, and in idle |
| cmp_clk | output | clk gated to the first half of states 5 to 14 |
| ref_p[8:0], gnd_p[8:0] | output | Capacitor k of array P to VREF or to ground, both low for VCM |
| ref_n[8:0], gnd_n[8:0] | output | Capacitor k of array N to VREF or to ground, both low for VCM |
| data[9:0] | output | Result, loaded when state 15 starts and held until the next one |
| valid | output | High for the whole of state 15 |

## Operation

Every output except cmp_clk and the capacitor controls is registered on the rising edge of clk from the next state, so it changes with the state.

| State | sample | boost | hold | cmp_clk | Capacitor controls | valid |
|---|---|---|---|---|---|---|
| Idle | 0 | 0 | 1 | low | all low (VCM) | 0 |
| 0 | 1 | 0 | 0 | low | all low | 0 |
| 1–3 | 1 | 1 | 0 | low | all low | 0 |
| 4 | 0 | 0 | 1 | low | all low, sample falls as the state starts | 0 |
| 5 | 0 | 0 | 1 | first half | D9, then capacitor 8 | 0 |
| 6–13 | 0 | 0 | 1 | first half | D8 to D1, then capacitor 7 to capacitor 0 | 0 |
| 14 | 0 | 0 | 1 | first half | D0, nothing moves | 0 |
| 15 | 0 | 0 | 1 | low | all low (parked at VCM), data loaded | 1 |

Decision D(k+1) sets capacitor k. After a 1, ref_p[k] and gnd_n[k] rise, which lowers topn and raises topp. After a 0, gnd_p[k] and ref_n[k] rise. The controls of a conversion only rise until state 15, when every one of them falls together.

With enable held high the conversions follow each other every 16 cycles (2 MS/s). The first track starts at the third rising edge of clk after rst_n rises with enable high, between two and three cycles after the release, because enable passes through two registers. When enable falls, the conversion in progress runs to the end and loads its data, and one more conversion follows if enable fell during state 14 or 15. The logic then stays idle, and the next track starts at the third rising edge after enable rises.

| Register | Clocked by | Reset value | Function |
|---|---|---|---|
| start_sync[1:0] | clk rising | 0 | Synchroniser of enable |
| idle, state[3:0] | clk rising | 1, 15 | Conversion state |
| sample, boost, hold, valid | clk rising | 0, 0, 1, 0 | Phase outputs |
| clear | clk rising | 1 | Clears one, zero and late in idle, in track and in state 15 |
| active[9:0] | clk rising | 0 | The bit under decision, one-hot, states 5 to 14 |
| compare_enable | clk falling | 0 | Gate of cmp_clk, changed only while clk is low |
| one[9:0], zero[9:0] | ready rising | cleared by clear | Decisions taken |
| late[9:0] | clk falling | cleared by clear | Bits taken as 0 by the fallback |
| data[9:0] | clk rising | 0 | Result |

## Missing decisions

The comparator gets the first half of the cycle. A ready that rises while clk is high writes decision into one or zero for the active bit. At the falling edge, a bit still without a decision is set in late, which drives gnd_p and ref_n as a 0 would and closes the bit to any later ready. A late ready, a runt after the falling edge or no ready at all therefore gives a 0 for that bit, and the conversion still ends in state 15.

A ready that rises at the falling edge itself can set both one and late for the same bit. A captured 1 then wins in the drive (taken_zero = zero | (late & ~one)), so the capacitor never gets its VREF and ground controls at once and data matches the plates. The note 'Ready at the falling edge drives a plate to VREF and ground' gives the failing case found before the fix.

## Testbenches

Both testbenches run in Icarus Verilog (`iverilog -g2012`). You can run them with:

```
python3 tests/logic/run_logic.py
```

The script compiles and runs each one in build/logic (or in `$SIGNOFF_DIR` under sign-off), reports its progress and prints `failures` and `unknown_outputs` as its last two lines. It exits non-zero when a compile or a run fails or when a figure is missing. Under sign-off it is the command bench logic, run with `signoff sim signoff/sar_adc.toml logic --corner tt`.

The logic testbench (tests/logic/logic_bench.sv) wires sar_logic to the real-number model as benches/model_record.sv does, with the model parameters in tests/cases/logic_model.par: 256 to 1 and a dummy of 9.3 fF units with 20 fF of parasitic on each array, 0.4 mV of offset, 0.3 mV rms of noise, 1.6 ns for a 1 mV decision and ready 0.8 ns after the decision. The testbench keeps its own state count from the rising edge of sample and checks every output just before each clk edge. Each failed check counts one failure and prints what it saw. It checks:

- the capacitor controls after every decision, against the decisions it saw on ready, and that controls rise only for the capacitor of the decision in progress, never drive a plate to VREF and ground at once and fall only at the park,
- sample, boost, hold, cmp_clk and valid in every state, ten cmp_clk pulses and one valid pulse per conversion, data stable while valid is high and equal to the decisions taken,
- data against an ideal SAR computed in the testbench from the same arrays and offset, within 4 sigma of the model's noise, for 15 DC inputs from −1.3 V to +1.3 V and five more conversions around the enable and reset cases,
- 16 cycles per conversion with enable high, the idle state with rst_n low and with enable low, and the first track at least one cycle after rst_n rises, including a release 0.2 ns before a rising edge.

For ten conversions a stand-in drives ready and decision in place of the model. Each decision is given a timing.

| Timing | Ready | Expected bit |
|---|---|---|
| On time | 2.0 ns after cmp_clk rises | the decision |
| Just in time | 0.325 ns before the falling edge | the decision |
| At the edge | exactly at the falling edge | either, with the plates and data agreeing |
| Late | 1.2 ns after the falling edge, for 6 ns | 0 |
| Runt | 0.2 ns after the falling edge, for 0.3 ns | 0 |
| Never | none | 0 |
| Model | the model decides | the model's decision, and the code within one LSB of the ideal one |

The reset test (tests/logic/logic_reset.sv) holds two copies of sar_logic with every input defined and the registers unknown at power-up. One copy has rst_n low from time 0 and the other sees it fall after 2.3 cycles. It counts every output bit that is X or Z just before each clk edge, from one cycle after reset falls and from one cycle after it rises, with enable low, through two conversions and through a reset during a conversion.

## Results

These figures come from `python3 tests/logic/run_logic.py` and from `signoff sim signoff/sar_adc.toml logic --corner tt`, both run on 2026-12-25 with Icarus Verilog 13.0 on the RTL with the priority of a captured 1. The two gave the same figures.

| Figure | Limit | Value |
|---|---|---|
| failures (logic_bench) | 0 | 0 |
| unknown_outputs (logic_reset) | 0 | 0, 432 instants of 51 output bits |
| failures with tests/faults/logic_control_swap.patch applied | more than 0 | 613 |
| Conversions checked by logic_bench | | 30 with data, 7808 checks |

Before the fix, the same testbench gave 59 failures, every one from conversions 24 and 25, which have a ready at the falling edge. Conversion 25 then gave code 768 where the ideal code is 512.

The routed logic from `flow/run_flow.py` (the command bench logic_flow) closes with 0.036 ns of setup slack at the slow corner (ss, 1.60 V, -40 C), 0.207 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), both with a 5% derate, and no routing violation (2026-12-25). The note 'Decision path at zero setup margin in the flow' gives the history of the setup path.

Each testbench takes well under a second of CPU time.

| Run | CPU time |
|---|---|
| logic_bench, compile and run | 0.03 s to 0.04 s, and 0.18 s to 0.19 s |
| logic_reset, compile and run | 0.02 s, and 0.03 s to 0.05 s |
| The whole script, user and system time | 0.43 s to 0.48 s |

The planted fault (tests/faults/logic_control_swap.patch) exchanges ref_p[5] and ref_n[5]. It is applied with `patch -p1` from the project root and needs no build step, because the script compiles the RTL itself.
