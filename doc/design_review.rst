Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Twelve findings (R1 to R12) came from that review, two more cases (S1, S2) from a second reading of the plan, R13 to R24 from a review of the first whole converter, R25 to R30 from a review of the landed model and logic, and R31 to R36 from a review of the calibration landing. Each row gives the failing case, its severity, the fix, the test or run that covers it, and its result so far.

Results come from the last CI run of 2026-12-25 on a clean clone (README, Run times), in which every converter bench and every model block run simulates the extracted CDAC and the schematics of the other blocks, unless the row names another run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Read as "each state switches the capacitor of the bit just decided", D8 is compared against the same zero threshold as D9, and +0.3 V converts to about 832 instead of 640.
     - High
     - Decision D(k+1) sets capacitor k; D9 switches capacitor 8 in state 5; D0 switches nothing.
     - convert_dc at tt (eight inputs within ±2 LSB); the logic testbench (tests/logic/logic_bench.sv, row logic_bench) checks the control vector after every decision, including exactly ref_p[8] and gnd_n[8] after D9 = 1 and nothing after D0.
     - Met: convert_dc gives 1.000 LSB at tt, 1.000 LSB at ss_cold and 1.002 LSB at ff_hot. The logic testbench gives 0 failures over 30 conversions and 7808 checks, and 613 with the planted swap of one bit's controls (tests/faults/logic_control_swap.patch). Earlier convert_dc runs: the first run missed at 2.80 LSB, from the comparator kick (note 'Comparator kick turned into a gain error'), and the first run on the extracted CDAC at 2.20 LSB, from a kick cancel sized on the schematic (note 'Comparator kick over-cancelled on the extracted CDAC').
   * - R2
     - The FVF loop runs through M1 as a common-gate stage; a break at M1's gate finds no crossing or a meaningless one.
     - High
     - Break at node X by a double injection, with both CDACs as load, in the worse of track and conversion. Planted fault: compensation left out.
     - vcm_loop at every corner; the fault vcm_no_compensation.
     - One unity-gain crossing at tt, ss_cold and ff_hot; 66.2, 68.3 and 65.9 deg. With the fault, 32.8 deg at tt (2026-12-24); the CI run caught the fault.
   * - R3
     - An FVF is strong in one direction only; a bench stepping the strong direction bounds nothing.
     - High
     - vcm_step runs the hold transfer at +FS and -FS and capacitor 8 of each array alone, and prints the worst; the standing current is sized for the weak direction at ss_cold.
     - vcm_step at every corner.
     - Worst of four 0.56 mV (tt), 0.53 mV (ss_cold), 0.33 mV (ff_hot), against 1.17 mV.
   * - R4
     - ready clocks a register whose data is outp one gate away; at ss_cold the setup eats the margin, and bridges default to 1 ns delays.
     - High
     - Two kit delay cells after the OR; the fallback is a separate path; every bridge and d_cosim delay is set explicitly.
     - comparator prints ready_lead_ns at ss_cold and ff_hot (project row ready_lead, at least 0.36 ns); convert_dc converts +0.9 FS; the power bench checks its gate-level codes; the flow times ready as a clock against the decision (rows logic_setup_slack and logic_hold_slack).
     - ready_lead_ns 1.044 ns (ss_cold) and 0.922 ns (ff_hot) with the comparator's latch-node loads; the routed logic, with the calibration and a lead of 0.85 ns in its constraints, closes with 0.143 ns of setup slack at the slow corner and 0.209 ns of hold slack at the fast corner (CI run of 2026-12-25). The power bench now simulates the routed logic, because the unrouted netlist raced at transistor level (note 'Power bench code wrong from a hold race in the unrouted logic'), and its codes are 665 and 358 at tt (``signoff sim``, 2026-12-25). Before the calibration the lead was 1.090 ns and 0.947 ns and the setup slack 0.036 ns. A third delay cell was added after the routed logic missed setup on the decision path by 0.064 ns with two (note 'Decision path at zero setup margin in the flow'). With two cells the lead was 0.78 ns (ss_cold) and 0.65 ns (ff_hot).
   * - R5
     - cap_mim_m3_1 mismatch is 2.8 %·µm, so a 2 µm unit has 1.42 % sigma, six times the plan's figure.
     - Medium
     - The plan's numbers restated; the unit stays 2 µm.
     - The model's capacitor run, model_linearity and model_spectrum per sample.
     - The kit's model does not draw 1.42 %. Its cap_mim_m3_1 takes a sigma of 0.47 %·µm divided by the side (sw_mm_cmim in the kit's parameters), 0.24 % for this unit, and the model's capacitor runs agree: over ten samples at tt capacitor 8 is 2553 fF with a sigma of 0.34 fF (0.013 %, 0.24 % over the square root of 256). The unit stays 2 µm. DNL is at most 0.41 LSB (tt), 0.41 LSB (ss_cold) and 0.49 LSB (ff_hot) over ten samples each, and the record's hit count (about 8 a code) sets much of that.
   * - R6
     - At ff_hot a plate left at ground sees the boosted gate at vin + 0.85 VDD = 2.8 V when tracking starts.
     - High
     - State 15 parks every plate at VCM; the boost is applied one cycle after sample.
     - convert_dc prints stress_v at every corner after a -0.9 FS then +0.9 FS pair (project row gate_stress).
     - Met at tt (1.864 V) and ss_cold (1.845 V). Not met at ff_hot (2.039 V), listed in the pending list (R13 and R15). The track start closes the top plates before the bottom plates leave VCM (note 'Floating plates at the track start kick the boosted gate').
   * - R7
     - With no idle state the first track starts from uncharged boost capacitors, so the zero-input code measures start-up.
     - Medium
     - Reset and enable low hold an idle state; every whole-converter bench throws away its first conversion; the power bench averages conversions 2 and 3.
     - convert_dc prints the warm-up code beside the zero-input code; the logic testbench checks the idle state with rst_n low and with enable low and the first track at least one cycle after rst_n rises; the reset test (row logic_reset) counts unknown outputs.
     - Warm-up code 512 and zero-input code 512 at tt, ss_cold and ff_hot. The logic testbench passes its idle and first-cycle checks, and the reset test finds no unknown output at 432 instants of 51 bits. The first whole-converter run also showed that the VCM buffer needs a power-up time; the rigs release reset 540 ns after the supply ramp starts, and vcm_startup holds the buffer to 2000 ns (1222 ns at ss_cold).
   * - R8
     - Once the CDAC is drawn, the capacitor 7 fault patches only the schematic and is no longer caught.
     - Medium
     - The fault also patches the layout script.
     - The fault capacitor7_127_units (one patch to the generator, both generated schematics and the layout script), aimed at the project row dnl_nominal (model_linearity at tt, no mismatch sample), in CI.
     - Caught in CI: with capacitor 7 built from 127 units in the generator, both schematics and the layout script, the build and LVS stay clean and dnl_nominal reads 1.178 LSB against 0.9 (2 missing codes on the noiseless pass). Every bench now reads the extracted array, so the catch is the one after the layout key is set; the schematic alone was not run with the fault.
   * - R9
     - An untrimmed offset of 7.5 mV clips a full-scale tone by 3 LSB and SNDR falls to 55.8 dB.
     - Medium
     - Tone at -0.5 dBFS; offset budgeted below 5 mV sigma.
     - model_spectrum prints each sample's offset and its code range.
     - Each model_spectrum sample prints its offset and code range. Over the thirty records at 125 C and 1.62 V the offsets run from -5.24 mV to +8.93 mV, and the codes from 22 to 999, so no record reaches 0 or 1023. The offset bench (offset_sigma, a stretch row): 2.32 mV sigma over 8 mismatch samples at tt, below the 5 mV budget. The offset counts in steps of one LSB (2.34 mV), so 8 samples read it coarsely; with the 4 µm kick cancel and the CDAC schematic two draws of 8 gave 4.76 mV and 3.25 mV (note 'Comparator input pair over 1.98 V at full scale').
   * - R10
     - A pfet_01v8 input pair at ss_cold runs in weak inversion and cannot decide 1.2 mV in 3 ns.
     - High
     - pfet_01v8_lvt input pair; drivers and VCM switch sized at ss_cold.
     - comparator_decision at ss_cold; convert_dc at ss_cold.
     - 1.45 ns at ss_cold against 3 ns. convert_dc at ss_cold: 1.000 LSB.
   * - R11
     - Whole-converter transients of 5 to 11 CPU minutes each push CI to 35 to 53 minutes.
     - Medium
     - A counted CI time table; one ngspice process per run.
     - CPU time of convert_dc at ss_cold and the wall time of the whole CI run.
     - convert_dc at ss_cold with the extracted CDAC takes 10.8 min of CPU (``signoff sim``, 2026-12-25). The first CI run with the extracted CDAC took 14.7 min of wall time and 62.9 min of CPU on 8 cores (R21).
   * - R12
     - In a plain FVF, M1's drain sits at M2's gate-source voltage, below vcm plus VDSAT at ff_hot.
     - High
     - A level shift between node X and M2's gate.
     - vcm_loop and vcm_step print M1's drain-source margin.
     - 0.467 V at ss_cold, 0.492 V at tt, 0.501 V at ff_hot.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - Capacitor 8 settling too slowly (8 ns instead of 4 ns at ss_cold) loses 11 LSB, but eight inputs spread evenly from -0.9 to +0.9 FS all sit 137 mV or more from the D8 thresholds at ±0.6 V, and the model has no settling term.
     - High
     - Two of the eight DC inputs sit 3 LSB inside ±0.5 FS (±0.592969 V). Each capacitor's settling, simulated with its drivers and the VCM buffer at the same corner, becomes a term of the model.
     - convert_dc carries the two inputs at every corner; settling.cir steps every capacitor of both arrays with its drivers and the VCM buffer at the bench's corner and sample, and the model carries each tail; model_dc compares model and transistor codes on the same eight inputs.
     - The model carries every capacitor's settling tail, fitted from 10 ns after its step. The first runs found a real slow tail at ss_cold: the VCM switches of capacitors 4 to 0 were minimum devices near threshold and returned a kicked plate in tens of ns in some samples (up to 7.6 mV on the top plate 27 ns after capacitor 8). Those of capacitors 5 and 4 were widened to 2 µm and those of capacitors 3 to 0 and the dummy to 1 µm (note 'VCM switches of the small capacitors near threshold at ss_cold'), and the residue is now at most 1.04 mV at ss_cold and 0.05 mV at tt over ten samples. model_dc agrees with the transistors within 1 LSB at tt and ff_hot and exactly at ss_cold, and convert_dc gives 0.002 LSB and -1.000 LSB on the two inputs at tt.
   * - S2
     - At ff_hot with vin = 1.2 V, a plate parked at 0.6 V sees 2.28 V across the switch oxide, yet no row holds stress_v and the plan has no second phase for the boost.
     - High
     - sar_bootstrap has a boost input and sar_logic drives it one cycle after sample; the project row gate_stress holds stress_v to 1.98 V at every corner with a full-scale input.
     - convert_dc, row gate_stress, at tt, ss_cold and ff_hot.
     - Boost built, row built. stress_v is met at tt (1.864 V) and ss_cold (1.845 V), and not met at ff_hot (2.039 V), where it stands in the pending list (R13, R15).

Findings of the review of the first converter
---------------------------------------------

These findings came from reading the netlists, the notes and the pending list of the first whole converter, and from rerunning its benches. R20, R22 and R24 concern the model and its planted fault.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R13
     - At the hold of a 1.14 V input the bootstrap body reset (MRST, from boost_b) grounds cbot about 80 ps before the boosted gate falls, so the gate sees 2.09 V across its oxide in every such conversion.
     - High
     - The body reset is ordered inside sar_bootstrap by its own nodes, so the order of the boost and sample edges at the hold no longer matters.
     - convert_dc at tt, ss_cold and ff_hot (row gate_stress).
     - Met at tt and ss_cold: the bootstrap cells reach 1.864 V and 1.845 V. The body reset now follows the sample edge through a latch inside the cell, so the order of boost and sample at the hold no longer matters (note 'Body reset ahead of the gate pulldown at the hold', six latch versions recorded). At ff_hot the hold no longer sets the peak (R15).
   * - R14
     - At ff_hot a top plate dips below ground at the hold of a full-scale input, and the comparator's pfet_01v8_lvt pair, with its n-well on vdd, sees 2.006 V from gate to well.
     - High
     - The pair sits in an n-well of its own on its common source (the tail).
     - convert_dc at ff_hot (row gate_stress, comparator pairs).
     - Met: the pair peaks at 1.707 V at ff_hot (1.601 V at tt, 1.481 V at ss_cold). The second-stage inputs were widened to 4 µm to hold the offset, and the kick cancel was resized on the extracted CDAC (notes 'Comparator input pair over 1.98 V at full scale' and 'Comparator kick over-cancelled on the extracted CDAC').
   * - R15
     - At ff_hot 30 mV to 40 mV of over- and undershoot on rail-to-rail edges inside the bootstrap cell gives 2.027 V in its bench.
     - Medium
     - Slower edges where no timing depends on them, or a thick-oxide device judged against its own rating. Every one of the 134 gate-terminal pairs stays in the measure.
     - bootstrap bench and convert_dc at ff_hot.
     - Not met: 2.039 V in convert_dc at ff_hot and 2.034 V in the bootstrap bench (CDAC schematic, 2026-12-25). Ten attempts in the cell and two on its kit drivers are recorded, the best converter figure at 2.032 V (note 'Bootstrap oxide stress over 1.98 V at ff_hot'). gate_stress stands in the pending list at ff_hot.
   * - R16
     - The crossings in the block guides were run on an earlier VCM buffer, never on the present cells.
     - Medium
     - A make target outside CI (``make crossings``) runs comparator, vcm_loop, vcm_step and bootstrap at five crossings of the ranges, recorded in the guide 'Crossings of the operating ranges'.
     - ``make crossings``.
     - Run on 2026-12-25 with the extracted CDAC. Every row holds at the five crossings except the bootstrap figures at ff_hot_passives_high (2.024 V, and 2.039 V on its latch, in the run on the final cells), which have the cause of R15 and stand under gate_stress. The bootstrap testbench's array tracking constant is 2.05 ns at ss_hot_low, and the model's sampler run fits a lag of 0.24 ns at the same conditions (R20). The crossings were run again on the final cells the same day (guide 'Crossings of the operating ranges').
   * - R17
     - The CDAC schematic is written by a script but does not say so, nothing checks that the committed schematic is its output, and the script reads the kit from a fixed path.
     - Low
     - The schematics carry a text line naming their writer, the script reads ``$PDK_ROOT``, and make rebuilds them and fails on any difference.
     - make on a clean clone (the CI run).
     - Met: the CI run of 2026-12-25 built from a clean clone, and make compared both generated schematics with the script's output.
   * - R18
     - The VREF decoupling used cap_mim_m3_1 of 35 µm a side, beyond the kit's 30 µm.
     - Low
     - Six units of 30 µm × 30 µm at the level above the drawn array.
     - The top-level netlist's sizes read; LVS of the drawn CDAC, which holds no decoupling.
     - Met: the six VREF decoupling units in the top-level netlist are 30 µm × 30 µm, and the drawn array holds only its 2 µm units (netlists read, and the array's LVS of 2026-12-25).
   * - R19
     - convert_dc at tt with only its print step cut to 0.05 ns stopped at 1.125 µs with 'timestep too small'.
     - Medium
     - The whole-converter benches give their largest step (1 ns) on the ``.tran`` line, so the print step no longer sets the smallest step and the breakpoint spacing (note 'convert_dc stalled at a clock edge with a fine print step').
     - convert_dc at tt with a 0.05 ns print step, run once by hand from the signoff run folder.
     - Met: with the 1 ns largest step given on the ``.tran`` line, convert_dc at tt with a 0.05 ns print step ran through all ten conversions, on the schematic CDAC (0.997 LSB) and again on the extracted CDAC of the final cells (1.000 LSB, stress_v 1.864 V, 15.3 min of CPU beside a CI run; ``signoff sim``, 2026-12-25). With the largest step cut to 0.25 ns it also ran through (1.000 LSB, 21.3 min of CPU).
   * - R20
     - A sampler characterised at two DC levels gives the model no distortion, and the worst of ten mismatch samples leaves little margin in the SNDR budget.
     - High
     - A near-Nyquist tracking run of the bootstrap with its array, fitted for its second and third harmonics, in the model.
     - model_spectrum: sampler.cir tracks a -0.5 dBFS tone at 0.9956 MHz on both bootstraps and arrays for 1.1 µs; the lag is fitted as τ0 + τ1·x + τ2·x² on each array, and the bench prints each array's HD2 and HD3 and the model's THD and SNDR per sample.
     - Built. The fitted lag is 0.24 ns at ss, 1.62 V and 125 C (τ0, with τ1 and τ2 giving HD2 of about -100 dB and HD3 of -116 dB on each array), far below the 1.89 ns to 2.05 ns that the bootstrap testbench's resistance times capacitance gives, and the model's THD is -81 dB or better over the thirty samples at 125 C and 1.62 V. The worst of the thirty samples gives 60.77 dB of SNDR against 56 dB.
   * - R21
     - Measured run times already exceed the first CI table, and CI must also finish within 120 minutes on 2 cores.
     - Medium
     - A table of measured times under 180 CPU minutes, model runs within half a minute, the crossings kept out of CI, and the two configurations run side by side.
     - The CI wall and CPU time, recorded in the README.
     - The last CI run, with the model and logic benches in, took 27.6 min of wall time and 171 min of CPU on 8 cores (README, Run times), inside the 180 CPU minutes of the table but close to it; the run before it took 31.3 min and 181 min. model_dc takes about 13 min of CPU at each corner and each model record run under half a minute, except model_linearity with its two records (about 40 s). The first CI run with the extracted CDAC took 14.7 min of wall time and 62.9 min of CPU on 8 cores, with the two configurations side by side. Two later runs of the same work took 21.1 min and 94.9 min (sharing the machine) and 25.3 min and 110.2 min (a slower machine), all inside the 120 minutes of a 2-core machine (README, Run times). The sar_cdac configuration takes 13.6 s of CPU.
   * - R22
     - A capacitor 7 fault that patches only the generator breaks the build's schematic check, which counts as no catch.
     - Medium
     - One patch changes the generator, both generated schematics and the layout script.
     - The fault caught in CI.
     - Met: the patch changes make_sar_cdac.py, sar_cdac.sch and the layout script together, the build and the sign-off's LVS pass with it, and CI catches it on dnl_nominal (1.178 LSB).
   * - R23
     - With the total taken at the top node, the top-plate switch and wires move capacitor 8's share by about 1 unit, and with mismatch samples most draws fail.
     - Medium
     - Each capacitor from its bottom plate to the top plate held at AC ground, the total as the sum of the nine capacitors and the dummy, no mismatch sample, ff_hot tried first.
     - cdac_ratio in the sar_cdac configuration, at tt, ss_cold and ff_hot.
     - Met: 0.020, 0.017 and 0.024 LSB at tt, ss_cold and ff_hot against 0.1 LSB (extracted layout, ``signoff run signoff/sar_cdac.toml``, 2026-12-25). The first layout gave 0.097 LSB at ff_hot, before grounded strips between the columns (note 'CDAC ratio margin at ff_hot'). The testbench prints every capacitor for the model.
   * - R24
     - Comparator noise fills the missing codes of a capacitor 7 fault, so missing_codes can never fail on a noisy model.
     - Medium
     - Missing codes are counted on a noiseless pass of the same record.
     - model_linearity and the capacitor 7 fault.
     - Met: model_linearity counts missing codes on a second pass of the same ramp with the comparator noise off. Under the capacitor 7 fault the noiseless pass has 2 missing codes and the noisy pass a DNL of 1.178 LSB. Without the fault every one of the thirty records has none.

Findings of the review of the model and logic landing
-----------------------------------------------------

These findings came from reading the landed converter's netlists, notes, benches and pending list, and from repeating its runs (the whole CI, convert_dc with other inputs, the block benches at five crossings, model_dc at ss, 125 C and 1.62 V, and convert_dc's first 1600 ns with each of ngspice's two matrix solvers). R25 and R29 belong to the next step of the work, which draws the comparator and the bootstrapped switch and checks the model on a transistor record.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R25
     - The model has no comparator kick, which follows the switch pattern, and model_agreement runs at the nominal corners only, with two inputs on a code transition.
     - Medium
     - A kick term from a block run of the comparator with both arrays held in VREF and ground patterns; a near-Nyquist transistor record against the model at ss, 125 C, 1.62 V.
     - model_dc at every corner; the record's code differences in the datasheet.
     - Not built in this change; it belongs to the next step. model_agreement stays at 1 LSB at tt (``signoff sim ... model_dc --corner tt``, 2026-12-25).
   * - R26
     - stress_v covered the bootstrap and the comparator's input pair only, while clk_b, the latch nodes and the tail went past the rail at ff_hot.
     - High
     - stress_v over every MOSFET of sar_bootstrap, sar_comparator, sar_vcm_buffer and the CDAC's switches and drivers (benches/make_stress_measures.py walks the hierarchy).
     - convert_dc stress_v at every corner (gate_stress, gate_stress_ff_hot).
     - Built. convert_dc with the extracted CDAC (``signoff sim``, 2026-12-25) gives stress_v 1.874 V at tt (comparator; CDAC drivers 1.869 V, bootstrap 1.864 V, VCM buffer 1.574 V) and 1.845 V at ss_cold (bootstrap) against 1.98 V. The wider measure found two faults, both mended: a VREF standing before vdd drove the comparator's tail to -0.41 V at power-up (2.211 V at tt, note 'Comparator tail below ground when VREF stands before vdd'), and the precharge pfets' feedthrough took the latch nodes to 1.90 V at tt (note 'Latch nodes over the rail from the precharge pfets'). The clk_b kick reaches 1.858 V at tt and does not set the figure, so it was left as it is.
   * - R27
     - model_dc's transistor run forced node X of the VCM buffer to vcm, so the buffer recovered for about a microsecond after the release.
     - Medium
     - No node is forced; the operating point sets every bias, and the bench prints the VCM error at the sampling instant of each compared conversion.
     - model_dc, row model_dc_bias (at most 1.17 mV).
     - Met at tt: the eight errors are 0.07 mV to 0.22 mV, and the codes are those of the run with the forced node (``signoff sim ... model_dc --corner tt``, 2026-12-25). The other corners are in the CI run.
   * - R28
     - The clean-clone CI took 175.7 CPU minutes before the calibration, with Sparse 1.3 as ngspice's solver.
     - Medium
     - ``.option klu`` in every transient deck and model block run (not in the .noise run).
     - CI CPU and wall time in the README.
     - Built. With KLU, the calibration logic and the routed logic in the power bench, the clean-clone CI took 23.1 min of wall time and 143.9 min of CPU on 8 cores (README, Run times). model_dc fell from 13.6 min to 8.7 min a corner and offset from about 2.3 min to 2.6 min a sample with its larger logic, while convert_dc rose to 13 min to 16 min a corner with the gate-oxide measure over every device.
   * - R29
     - The rows are met on the 0.47 %·µm MIM matching that the sign-off draws; no record shows the margin at the kit's older 2.8 %·µm.
     - Low
     - model_linearity and model_spectrum with the capacitor draw scaled to 2.8 %·µm, as a make target recorded in the datasheet.
     - The make target, once.
     - Not run in this change; it belongs to the next step.
   * - R30
     - At ff_hot the limit of 1.98 V is the supply itself, so any Miller kick of a rail-to-rail node past a rail exceeds it.
     - Medium
     - gate_stress binds at tt and ss_cold, and gate_stress_ff_hot at ff_hot alone carries three recorded attempts as out of reach.
     - gate_stress and gate_stress_ff_hot in CI.
     - Built. gate_stress holds at tt and ss_cold (R26). gate_stress_ff_hot gives 2.071 V at ff_hot (comparator, clock-edge overshoot; bootstrap 2.039 V, CDAC drivers 2.047 V) and stands in the pending list with its attempts.

Findings of the review of the calibration landing
-------------------------------------------------

These findings came from reading the calibration logic, its bench, the model's trim term, the top level and the comparator's notes of the landed project with the plan, before the trim was built, and from a clean-clone CI run of that commit. R36 came from reading the datasheet of the built trim.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R31
     - The search compared with sample high and hold low, so the input switches tracked the live input and the comparator saw about τ_top·d(vin_p − vin_n)/dt, some 15 mV for a full-scale 1 MHz tone.
     - High
     - Each comparison of the search is the first decision of a zero-input conversion: hold stays high, so the phase cells keep the input switches open and the bottom plates on VCM, the top plates track for one cycle and float for half a cycle before the comparator's clock, and the trim moves with the top plates open (logic guide, phase cells in spice/sar_phases.spice).
     - offset bench, calibrated_code (8 samples at tt, a full-scale 1 MHz tone during the search); logic_bench's check that no input switch closes in a search; the calibration bench checks sample_switch and boost over each search.
     - Built. In the CI run every one of the offset bench's 8 samples at tt converts the zero input to 511 after a calibration with the tone on (calibrated_code 1 LSB, met), with untrimmed codes from 508 to 513. The logic bench passes its checks that hold stays high and boost low through every search (0 failures), and no calibration run saw sample_switch or boost rise during a search.
   * - R32
     - A trim on the comparator's integration nodes follows absolute temperature, and six bits could not hold ±12 mV with a 0.6 mV step over the corners.
     - High
     - The trim moves to the top plates in the charge domain: a bridged binary array of the arrays' own MIM unit on topp with a replica load on topn (guide 'Offset trim'). Range and step are a MIM ratio times VREF. The comparator keeps no trim.
     - calibration bench: trim_range, trim_step and calibrated_offset_drift at every corner; offset_trim bench: trim_settling at ss_cold.
     - Built. trim_range 15.86 mV, 16.01 mV and 15.57 mV and trim_step 0.512 mV, 0.529 mV and 0.503 mV at tt, ss_cold and ff_hot, referred to the input; the held code leaves 0.428 mV at 125 C (tt), 0.146 mV at 125 C (ss_cold) and 0.205 mV at -40 C (ff_hot); trim_settling 0.0024 mV at ss_cold. All met in the CI run.
   * - R33
     - The calibration bench would have taken about 1356 transients, and the offset bench's calibration about 19 more minutes, taking CI past 200 CPU minutes.
     - Medium
     - The search starts on an idle converter after the logic's power-up count has run on a fast clock, the 64 codes' shifts are read from the top plates in one transient, and bisection runs only for residuals, first within 3 mV. Both decks keep trtol at 7 with XSPICE present, and the calibration bench solves with Sparse 1.3 (note 'KLU stalls on the floating top plates with the trim').
     - CI CPU and wall time in the README.
     - Not met. In the CI run the calibration bench took 7.2 min to 8.0 min a corner and 2.2 min to 2.6 min a sample (41 min, against 20), its planted fault three more nominal runs (29 min), and the offset bench 6.4 min to 9.5 min a sample against 2.6 min before (about 45 min more, against 12). The whole CI took 288.5 min of CPU (README, Run times). A looser time-step control was tried and dropped, because it moved a search by five codes (note 'A looser time-step control moved a search by five codes').
   * - R34
     - The search's noise was judged nowhere, while the noise budget carries about one trim step.
     - Medium
     - model_linearity runs a search on the model with the comparator's noise, the sample's offset and the corner's trim step, and prints the residual.
     - calibrated_offset_model, every corner, 10 samples.
     - Built. calibrated_offset_model gives a worst residual of 0.478 mV, 0.521 mV and 0.481 mV at tt, ss_cold and ff_hot over 10 samples each in the CI run, met.
   * - R35
     - A search that ends at code 0 or 63 is silent.
     - Low
     - trim[5:0] are read back on the macro's pins, and the datasheet says that an end code means the offset may lie beyond the range.
     - logic_bench's cases of offsets beyond the range check the end codes on the trim outputs.
     - Built. The logic bench's searches with +14 mV and -14 mV end at 63 and 0 on the trim outputs (``python3 tests/logic/run_logic.py``, 0 failures).
   * - R36
     - The datasheet said a trim code holds across the junction range, but the comparator's mismatch offset moves with temperature.
     - Medium
     - The datasheet says to calibrate again after the temperature moves.
     - None; documents only.
     - Changed in the datasheet and README.

Observations outside the rows
-----------------------------

At ff_hot, comparator nodes other than the input pair go beyond the 1.98 V supply for a fraction of a nanosecond in convert_dc: clk_b through the kick-cancel capacitors when the top plates jump, the latch nodes from the clock feedthrough of the precharge pfets, the tail, and the kit clock buffer of the comparator. These were first read from a copy of the deck with the comparator's nodes saved (schematic CDAC and 4 µm kick cancel, 2026-12-25), when no row judged them. stress_v now covers every device of the comparator (R26), so they count in gate_stress_ff_hot.
