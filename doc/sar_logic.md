# SAR conversion logic

sar_logic runs the converter's 16-state conversion from a 32 MHz clock. It is SystemVerilog for sky130_fd_sc_hd (rtl/sar_logic.sv). A 4-bit state counter sets the track and hold phases and gates the comparator clock. The comparator's ready clocks each decision into a pair of registers that drive the capacitor controls directly, so a capacitor moves as soon as its decision is in. A separate register on the falling edge of clk takes any decision still missing as 0, so a slow comparison never stalls the conversion. The same block trims the converter's zero-input offset in the foreground: after reset when calibrate is high, and again whenever calibrate rises between conversions, it searches the 6-bit code of the trim on the top plates. Each comparison of that search is the first decision of a zero-input conversion made with the input switches open.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz clock, period 31.25 ns |
| rst_n | input | Asynchronous reset, low holds the idle state |
| enable | input | High to convert, synchronised by two registers |
| calibrate | input | A rising edge asks for an offset calibration, synchronised by two registers. High when rst_n rises asks for one after the power-up wait |
| ready | input | Delayed OR of the comparator outputs, takes the decision on its rising edge |
| decision | input | Comparator output outp, 1 when vin_p − vin_n is above the threshold |
| sample | output | High while the arrays track (states 0 to 3, and one cycle from a falling edge before each comparison of a search) |
| boost | output | Boosted gate of the input switches, states 1 to 3, never in a search |
| hold | output | High from the sampling instant to the next track, in idle and for the whole of a search |
| cmp_clk | output | clk gated to the first half of states 5 to 14 and of every compare cycle of a search |
| ref_p[8:0], gnd_p[8:0] | output | Capacitor k of array P to VREF or to ground, both low for VCM |
| ref_n[8:0], gnd_n[8:0] | output | Capacitor k of array N to VREF or to ground, both low for VCM |
| trim[5:0] | output | Code of the offset trim on the top plates, unsigned, read back on the macro's pins. 32 adds no offset, and a higher code makes a decision of 1 more likely |
| data[9:0] | output | Result, loaded when state 15 starts and held until the next one |
| valid | output | High for the whole of state 15 |
| calibrated | output | High from the end of a calibration until the next reset or the next calibration starts |

## Operation

In a conversion every output except cmp_clk and the capacitor controls is registered on the rising edge of clk from the next state, so it changes with the state. sample is the OR of that register (conversion_sample) and a register on the falling edge of clk that only the search uses (search_sample). The two are never high together and change on opposite edges, so the OR has no glitch.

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

With calibrate low when rst_n rises, trim stays at 32 and calibrated stays low, and the conversions run exactly as described here.

| Register | Clocked by | Reset value | Function |
|---|---|---|---|
| start_sync[1:0] | clk rising | 0 | Synchroniser of enable |
| idle, state[3:0] | clk rising | 1, 15 | Conversion state |
| conversion_sample, boost, hold, valid | clk rising | 0, 0, 1, 0 | Phase outputs of a conversion, sample through the OR |
| search_sample | clk falling | 0 | sample in a search, through the OR |
| clear | clk rising | 1 | Clears one, zero and late in idle, in track and in state 15 |
| active[9:0] | clk rising | 0 | The bit under decision, one-hot, states 5 to 14 |
| compare_enable | clk falling | 0 | Gate of cmp_clk, changed only while clk is low |
| one[9:0], zero[9:0] | ready rising | cleared by clear | Decisions taken |
| late[9:0] | clk falling | cleared by clear | Bits taken as 0 by the fallback |
| data[9:0] | clk rising | 0 | Result |
| calibrate_sync[1:0], calibrate_last | clk rising | 0 | Synchroniser of calibrate and its previous value, for the rising edge |
| request | clk rising | 0 | A calibration asked for and not started yet |
| warm_up[5:0] | clk rising | 0 | Cycles since rst_n rose, held at 46 |
| searching, phase[1:0], trial[2:0], round[1:0] | clk rising | 0 | Search in progress, its kind of cycle (opening, track, compare or closing), the trim bit under test and its comparison |
| calibrated | clk rising | 0 | Output |
| open_rise, open_fall | clk rising, clk falling | 0 | Their XOR opens the ballot for the first half of a comparison cycle |
| vote | ready rising | cleared while the ballot is shut | Decision of the current search comparison |
| first_vote, second_vote, too_high | clk falling | 0 | Decisions of the first two comparisons of the bit under test, and the majority of all three |
| trim[5:0] | clk rising | 32 | Output |

## Offset calibration

A calibration is asked for by calibrate high when rst_n rises, or by a rising edge of calibrate later. calibrate passes through two registers like enable, so the request is seen at the third rising edge of clk. A search starts only while the logic is idle or at the end of a conversion. A request that arrives during a conversion lets that conversion finish and load its data, and the search takes the place of the next one. No conversion starts while a request is pending or a search runs, and a rising edge of calibrate during a search is ignored.

After reset the comparator must not compare before the VCM buffer has settled, which is 2000 ns after the supply ramp starts. Because rst_n is held low for at least 540 ns of that ramp, the first comparison must come at least 1460 ns after rst_n rises. warm_up counts the rising edges of clk after the release, and the first comparison comes at the 49th edge, more than 1500 ns after it. A later request that finds warm_up full starts its search at once.

Each comparison of the search is the first decision of a zero-input conversion made inside the converter. hold stays high and boost low for the whole search, so the input switches never close and every bottom plate stays on VCM, and the capacitor controls stay low. A comparison takes a track cycle and a compare cycle. sample is high through the rising edge of the track cycle, so the top plates track on VCM with the trim's units parked, and falls at its falling edge, which opens the top plates and moves the trim's units to their level. cmp_clk pulses in the high phase of the compare cycle, so the comparator decides on floating plates exactly as it decides D9, and sample rises again at the falling edge that ends the compare cycle. The top plates therefore track for one full cycle and float for half a cycle before each comparison.

| Search cycle | sample | boost | hold | cmp_clk | trim during the cycle |
|---|---|---|---|---|---|
| 0, opening | 0, rises at the falling edge | 0 | 1 | low | the last code |
| 1, 3 to 35, track | 1, falls at the falling edge | 0 | 1 | low | the trial code, taken at the rising edge (32 in cycle 1) |
| 2, 4 to 36, compare | 0, rises at the falling edge | 0 | 1 | first half | the trial code |
| 37, closing | 1, falls at the falling edge | 0 | 1 | low | the final code, taken at the rising edge |

Comparison k (0 to 17) tracks in cycle 2k + 1 and compares in cycle 2k + 2. The search lasts 38 cycles, and its 36 track and compare cycles run from the first track to the last comparison.

The trim is found by successive approximation from bit 5 down. The trial code for bit b holds the bits already decided, bit b set and the lower bits clear. Each bit gets three comparisons and is decided by their majority. A majority of 1 means that the trial code is too high, so bit b is cleared. The votes are counted at the falling edges of the compare cycles. The trim takes the decided bit and the next bit's trial bit together at the rising edge that starts the next track cycle, or the closing cycle after bit 0. The trim therefore changes only while sample is high and its units sit on VCM, half a cycle after sample rose and half a cycle before it falls. It never changes while the top plates float. The closing cycle exists only to load the final code under the same rule.

Each search comparison is taken by vote, a register clocked by ready like the conversion's bit registers. Its ballot opens at the rising edge of a compare cycle and is cleared from the falling edge, so a ready that has not risen by the falling edge counts as 0, as in a conversion, and a late ready cannot change a later vote. A ready at the falling edge itself counts either way and can leave first_vote, second_vote or too_high metastable. The first two are used two cycles later at the earliest, and too_high has half a cycle to settle before the trim takes it. Only one trim bit depends on each vote.

At the rising edge after the closing cycle the logic goes idle (sample low, hold high) and calibrated rises. With enable high the next conversion tracks one cycle later. calibrated falls at the rising edge that starts a search and is cleared by rst_n. rst_n low also sets trim to 32 and sample low at once, even in the middle of a search, and the next calibration after the release waits for warm_up again.

| Event, calibrate and enable high when rst_n rises | Rising edge of clk after the release |
|---|---|
| Search starts (sample rises at the next falling edge) | 47th |
| Trim set to 32, first track | 48th |
| First comparison (cmp_clk rises) | 49th |
| Last comparison | 83rd |
| Final trim, closing cycle | 84th |
| calibrated rises | 85th |
| First conversion starts tracking | 86th |

A rising calibrate while the logic is idle starts the search at the third rising edge after it, and calibrated rises at the 41st. Between conversions a calibration takes 39 cycles from the end of the last conversion to the start of the next: the 38 cycles of the search and one idle cycle.

## Missing decisions

The comparator gets the first half of the cycle. A ready that rises while clk is high writes decision into one or zero for the active bit. At the falling edge, a bit still without a decision is set in late, which drives gnd_p and ref_n as a 0 would and closes the bit to any later ready. A late ready, a runt after the falling edge or no ready at all therefore gives a 0 for that bit, and the conversion still ends in state 15.

A ready that rises at the falling edge itself can set both one and late for the same bit. A captured 1 then wins in the drive (taken_zero = zero | (late & ~one)), so the capacitor never gets its VREF and ground controls at once and data matches the plates. The note 'Ready at the falling edge drives a plate to VREF and ground' gives the failing case found before the fix.

## Testbenches

Both testbenches run in Icarus Verilog (`iverilog -g2012`). You can run them with:

```
python3 tests/logic/run_logic.py
```

The script compiles and runs each one in build/logic (or in `$SIGNOFF_DIR` under sign-off), reports its progress and prints `failures` and `unknown_outputs` as its last two lines. It exits non-zero when a compile or a run fails or when a figure is missing. Under sign-off it is the command bench logic, run with `signoff sim signoff/sar_adc.toml logic --corner tt`.

The logic testbench (tests/logic/logic_bench.sv) wires sar_logic to the real-number model as benches/model_record.sv does, with the model parameters in tests/cases/logic_model.par: 256 to 1 and a dummy of 9.3 fF units with 20 fF of parasitic on each array, 0.4 mV of offset, 0.3 mV rms of noise, 1.6 ns for a 1 mV decision and ready 0.8 ns after the decision. The model's bottom plates sample VCM when hold is high as sample rises, and its trim acts as charge on topp only while the top plates float. The testbench keeps its own state count from the rising edge of sample and checks every output just before each clk edge. Each failed check counts one failure and prints what it saw. It checks:

- the capacitor controls after every decision, against the decisions it saw on ready, and that controls rise only for the capacitor of the decision in progress, never drive a plate to VREF and ground at once and fall only at the park,
- sample, boost, hold, cmp_clk and valid in every state, ten cmp_clk pulses and one valid pulse per conversion, data stable while valid is high and equal to the decisions taken,
- data against an ideal SAR computed in the testbench from the same arrays and offset, within 4 sigma of the model's noise, for 15 DC inputs from −1.3 V to +1.3 V and five more conversions around the enable and reset cases,
- 16 cycles per conversion with enable high, the idle state with rst_n low and with enable low, and the first track at least one cycle after rst_n rises, including a release 0.2 ns before a rising edge,
- trim and calibrated at every check against the values that the testbench expects, so trim stays at 32 and calibrated low wherever calibrate stayed low.

The calibration cases follow. The testbench starts its own count of the search cycles at the rising edge where it expects the search: the first one at which a search is due, no conversion runs and 47 rising edges have passed since rst_n rose. It works out the trim it expects from the decisions it saw on ready, with a ready after the falling edge taken as 0. It sets the model's offset by writing converter.offset, and holds the model's comparator noiseless (converter.noise_scale = 0) until the last search so that every trim can be held to one code of its ideal, 32 + offset/trim_step clipped to 0 and 63. The model's trim_step is 0.4 mV.

| Case | Offset | Expected trim |
|---|---|---|
| rst_n released with calibrate and enable high | −9 mV | 9.5 ± 1 |
| Recalibration while idle with enable low | +5.3 mV | 45.25 ± 1 |
| Recalibration asked in state 6 with enable high | +14 mV, beyond the range | 63, on the trim outputs |
| Recalibration asked in state 15 with enable high | −14 mV, beyond the range | 0, on the trim outputs |
| Search on the stand-in comparator, with late, runt and missing readys | | 42, from the stand-in's votes |
| rst_n low in the compare cycle of the eighth comparison of a search, after sample has risen, then released with calibrate and enable high | +2.1 mV, noisy | 37.25 ± 4, one code and 4 sigma of the comparator noise |

In every case it checks:

- no conversion starting while a search is due, and no cmp_clk pulse before the first comparison, which comes at least 1460 ns and 49 rising edges after rst_n rises,
- sample, boost, hold, cmp_clk, valid and the capacitor controls in both halves of every search cycle, and exactly 18 cmp_clk pulses per search,
- hold high and boost low at every change of sample, hold or boost in a search, and the model's input switches open at every sample it takes in a search, so the input switches never close,
- sample rising and falling in a search only at falling edges of clk, rising in the opening and compare cycles, falling in the track and closing cycles and tracking for exactly one period, and cmp_clk rising exactly half a period after sample falls,
- the trim in every cycle against the code that the testbench expects, every change of trim at a rising edge of clk exactly half a period after sample rose, every fall of sample in a search at least half a period after the last change of trim, and no change of trim while cmp_clk is high,
- calibrated low from the start of a search and high after its end, and the next conversion one cycle after the search with enable high,
- trim 32, calibrated low, sample low, hold high and cmp_clk low 0.5 ns after rst_n falls in the middle of a search,
- the data of the conversions after each calibration against the ideal code with the trimmed offset.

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

The reset test (tests/logic/logic_reset.sv) holds two copies of sar_logic with every input defined and the registers unknown at power-up. One copy has rst_n low from time 0 and the other sees it fall after 2.3 cycles. It counts every output bit, trim and calibrated included, that is X or Z just before each clk edge, from one cycle after reset falls and from one cycle after it rises. It runs with enable low, through conversions, through a reset during a conversion, through a calibration with calibrate raised after the release, and through a reset in the tenth cycle of a recalibration that is released with calibrate high.

## Results

These figures come from `python3 tests/logic/run_logic.py`, run on 2026-12-25 with Icarus Verilog 13.0 on the RTL with the reworked search. The sign-off command `signoff sim signoff/sar_adc.toml logic --corner tt` was not run on this RTL.

| Figure | Limit | Value |
|---|---|---|
| failures (logic_bench) | 0 | 0 |
| unknown_outputs (logic_reset) | 0 | 0, 1294 instants of 59 output bits |
| failures with tests/faults/logic_control_swap.patch applied | more than 0 | 879 |
| Conversions and searches checked by logic_bench | | 43 conversions with data, 7 searches (one cut by reset), 21554 checks |

| Search of the logic testbench | Offset | Trim | Ideal | Residual offset |
|---|---|---|---|---|
| After reset | −9 mV | 9 | 9.50 | −0.2 mV |
| While idle | +5.3 mV | 45 | 45.25 | −0.1 mV |
| Between conversions, high end | +14 mV | 63 | 63 | −1.6 mV |
| Between conversions, low end | −14 mV | 0 | 0 | +1.2 mV |
| Stand-in comparator | | 42 | 42 | |
| After a reset in the middle of a search, noisy comparator | +2.1 mV | 36 | 37.25 | −0.5 mV |

The first comparison came 1526.24 ns after rst_n rose, at the 49th rising edge, in both searches after reset. rst_n rose 5 ns after a rising edge of clk, so the 49th edge came 26.24 ns plus 48 periods later. calibrated rose at the 85th rising edge after the release in both, and 41 rising edges after calibrate rose in the two searches started from idle.

With the search of the first calibration, which compared on closed plates, the same testbench and model gave 3 failures, the searches at −9 mV, +5.3 mV and +2.1 mV (note 'Search on closed plates misses the top-plate trim'). The notes 'Model top plates off VCM during a search', 'Noisy search ends more than a code from its ideal' and 'Input-switch check read the model too early' give the other failures met while the calibration was added and reworked. Before the fix of the section 'Missing decisions', the testbench gave 59 failures, every one from conversions 24 and 25, which have a ready at the falling edge. Conversion 25 then gave code 768 where the ideal code is 512.

The routed logic from `python3 flow/run_flow.py` (run on 2026-12-25 with NUM_CORES=1, RTL with the reworked search) closes with 0.008 ns of setup slack at the slow corner (ss, 1.60 V, -40 C) and 0.207 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), both with a 5% derate, and no routing violation. The same run gives 0.706 ns of setup slack at the fast corner and 0.692 ns of hold slack at the slow corner. It took 163 s of wall time and 164 s of CPU. The worst setup path is still the decision port into a bit register through its enable mux, now with a placement buffer on the decision fan-out (note 'Decision path at zero setup margin in the flow'). The search adds no path near it. At the slow corner the trim leaves the rising edge with 12.9 ns of slack to the falling edge, sample leaves the falling edge with 12.2 ns of slack to the next rising edge, and every asynchronous clear meets its recovery check against ready with at least 4.4 ns. The earlier figures of 0.143 ns and 0.209 ns came from the CI run of the first calibration. A conversion's sample now leaves the block about 0.1 ns after hold at the fast corner, where it left before it, because it passes the OR with the search's register. The note 'sample leaves after hold since the search's falling-edge register' gives the figures and what this takes from the phases of state 4 in the top level.

Each testbench takes well under a second of CPU time.

| Run | CPU time |
|---|---|
| logic_bench, compile and run | 0.04 s, and 0.31 s to 0.37 s |
| logic_reset, compile and run | 0.02 s, and 0.10 s to 0.12 s |

The planted fault (tests/faults/logic_control_swap.patch) exchanges ref_p[5] and ref_n[5]. It is applied with `patch -p1` from the project root and needs no build step, because the script compiles the RTL itself.
