Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Twelve findings (R1 to R12) came from that review, and two more cases (S1, S2) from a second reading of the plan. Each row gives the failing case, its severity, the fix, the test or run that covers it, and its result so far.

Results come from the schematic, from ``signoff sim`` runs of single benches on 2026-12-25 unless the row names another run. Rows that belong to later work (the model, the layout, the logic bench and the flow) say so.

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
     - convert_dc at tt (eight inputs within ±2 LSB). The logic bench that checks the control vector after each decision is later work.
     - Met: 0.99 LSB at tt, and 1.00 LSB at ss_cold and 1.21 LSB at ff_hot. The first run missed at 2.80 LSB, from the comparator kick (note 'Comparator kick turned into a gain error').
   * - R2
     - The FVF loop runs through M1 as a common-gate stage; a break at M1's gate finds no crossing or a meaningless one.
     - High
     - Break at node X by a double injection, with both CDACs as load, in the worse of track and conversion. Planted fault: compensation left out.
     - vcm_loop at every corner; the fault vcm_no_compensation.
     - One unity-gain crossing at tt, ss_cold and ff_hot; 66.2, 68.3 and 65.9 deg (CI run of 2026-12-25). With the fault, 32.8 deg at tt (2026-12-24); the CI run caught the fault.
   * - R3
     - An FVF is strong in one direction only; a bench stepping the strong direction bounds nothing.
     - High
     - vcm_step runs the hold transfer at +FS and -FS and capacitor 8 of each array alone, and prints the worst; the standing current is sized for the weak direction at ss_cold.
     - vcm_step at every corner.
     - Worst of four 0.47 mV (tt), 0.55 mV (ss_cold), 0.26 mV (ff_hot), against 1.17 mV (CI run of 2026-12-25).
   * - R4
     - ready clocks a register whose data is outp one gate away; at ss_cold the setup eats the margin, and bridges default to 1 ns delays.
     - High
     - Two kit delay cells after the OR; the fallback is a separate path; every bridge and d_cosim delay is set explicitly.
     - comparator prints ready_lead_ns at ss_cold and ff_hot (project row ready_lead, at least 0.36 ns); convert_dc converts +0.9 FS; the power bench checks its gate-level codes. The flow's timing of ready is later work.
     - ready_lead_ns 0.72 ns (ss_cold) and 0.61 ns (ff_hot). convert_dc converts +0.9 FS to 972, 972 and 973 at tt, ss_cold and ff_hot. The power bench's gate-level codes are 665 and 358, 0.09 LSB and 0.5 LSB from their inputs.
   * - R5
     - cap_mim_m3_1 mismatch is 2.8 %·µm, so a 2 µm unit has 1.42 % sigma, six times the plan's figure.
     - Medium
     - The plan's numbers restated; the unit stays 2 µm.
     - The model's capacitor run, model_linearity and model_spectrum per sample.
     - Later work: the model is not built yet.
   * - R6
     - At ff_hot a plate left at ground sees the boosted gate at vin + 0.85 VDD = 2.8 V when tracking starts.
     - High
     - State 15 parks every plate at VCM; the boost is applied one cycle after sample.
     - convert_dc prints stress_v at every corner after a -0.9 FS then +0.9 FS pair (project row gate_stress).
     - Not met: 2.097 V at tt, 2.031 V at ss_cold and 2.072 V at ff_hot, listed in the pending list. The track start now closes the top plates before the bottom plates leave VCM (note 'Floating plates at the track start kick the boosted gate'). The converter's peak comes from the bootstrap body reset running ahead of the gate pulldown at the hold (note 'Body reset ahead of the gate pulldown at the hold'). The bootstrap cell's own bench reaches 1.843 V at tt and 2.027 V at ff_hot (2026-12-24).
   * - R7
     - With no idle state the first track starts from uncharged boost capacitors, so the zero-input code measures start-up.
     - Medium
     - Reset and enable low hold an idle state; every whole-converter bench throws away its first conversion; the power bench averages conversions 2 and 3.
     - convert_dc prints the warm-up code beside the zero-input code. The logic bench's idle-state check is later work.
     - Warm-up code 512 and zero-input code 512 at tt, ss_cold and ff_hot. The first whole-converter run also showed that the VCM buffer needs a power-up time; the rigs now release reset 540 ns after the supply ramp starts.
   * - R8
     - Once the CDAC is drawn, the capacitor 7 fault patches only the schematic and is no longer caught.
     - Medium
     - The fault also patches the layout script.
     - The fault caught before and after the layout key is set.
     - Later work: layout and model.
   * - R9
     - An untrimmed offset of 7.5 mV clips a full-scale tone by 3 LSB and SNDR falls to 55.8 dB.
     - Medium
     - Tone at -0.5 dBFS; offset budgeted below 5 mV sigma.
     - model_spectrum prints each sample's offset and its code range.
     - Later work: the model. The offset bench runs now (offset_sigma, a stretch row): 3.42 mV sigma over 8 mismatch samples at tt (CI run of 2026-12-25), below the 5 mV budget, with the input pair shortened to 0.5 um against the comparator kick.
   * - R10
     - A pfet_01v8 input pair at ss_cold runs in weak inversion and cannot decide 1.2 mV in 3 ns.
     - High
     - pfet_01v8_lvt input pair; drivers and VCM switch sized at ss_cold.
     - comparator_decision at ss_cold; convert_dc at ss_cold.
     - 1.39 ns at ss_cold against 3 ns. convert_dc at ss_cold: 1.00 LSB.
   * - R11
     - Whole-converter transients of 5 to 11 CPU minutes each push CI to 35 to 53 minutes.
     - Medium
     - A counted CI time table; one ngspice process per run.
     - CPU time of convert_dc at ss_cold and the wall time of the whole CI run.
     - convert_dc at ss_cold takes 12.3 min of CPU. The whole CI run on a clean clone took 18.3 min and 20.6 min of wall time in two runs of 2026-12-25.
   * - R12
     - In a plain FVF, M1's drain sits at M2's gate-source voltage, below vcm plus VDSAT at ff_hot.
     - High
     - A level shift between node X and M2's gate.
     - vcm_loop and vcm_step print M1's drain-source margin.
     - 0.47 V at ss_cold, 0.49 V at tt, 0.50 V at ff_hot (CI run of 2026-12-25).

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
     - convert_dc carries the two inputs at every corner. The settling term is part of the model, later work, listed in the pending list.
     - Inputs built; model term not built yet.
   * - S2
     - At ff_hot with vin = 1.2 V, a plate parked at 0.6 V sees 2.28 V across the switch oxide, yet no row holds stress_v and the plan has no second phase for the boost.
     - High
     - sar_bootstrap has a boost input and sar_logic drives it one cycle after sample; the project row gate_stress holds stress_v to 1.98 V at every corner with a full-scale input.
     - convert_dc, row gate_stress, at tt, ss_cold and ff_hot.
     - Boost built. stress_v is not met at any corner (2.097 V, 2.031 V and 2.072 V at tt, ss_cold and ff_hot) and stands in the pending list.
