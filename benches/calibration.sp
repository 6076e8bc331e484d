SAR ADC offset calibration

.include ../spice/sar_phases.spice
.include ../spice/sar_logic_cosim.spice
.csparam mismatch=mc_mm_switch
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam common={vcm}

* choose the run
* A search run lets the logic calibrate from its own clock. A bisection run
* holds the logic in reset and takes one decision at a time, with the code
* and the input on sources that the control block alters. A sweep run steps
* all 64 codes on the bench's sources.
.param bisecting=0 searching={1-bisecting} sweeping=0
.param shifting={1-mc_mm_switch}

* feed the supplies
vmain main_source 0 {vdd}
rmain main_source vdd 0.5
vreference reference_source 0 {vref}
rreference reference_source vref 10
vcommon common_source 0 {vcm}
rcommon common_source vcm 50

* read the temperature
btemperature temperature 0 v=temper

* set the input
* With the input switches open, the input is a step of each array's VCM level
* that comes with the trim's move, after the top plates have opened, so it
* reaches the top plates through the arrays' own attenuation, as the sampled
* input does. A nominal run searches with 8 mV one way, then the other way. A
* bisection run sets the input on vbisect_input, and a sweep run adds 10 mV
* at its last hold to measure the attenuation.
vsearch_input search_input 0 pwl(0 {searching*shifting*8m} 1700n {searching*shifting*8m}
+ 1701n {-searching*shifting*8m})
vsweep_input sweep_input search_input pwl(0 0 2560n 0 2561n {sweeping*10m})
vbisect_input input_level sweep_input 0
binput_n level_n common_source v=v(input_level)/2*(1 - v(sample_late)/{vdd})
rlevel_n level_n vcm_n 50
binput_p level_p common_source v=-v(input_level)/2*(1 - v(sample_late)/{vdd})
rlevel_p level_p vcm_p 50

* clock the logic
* The logic's power-up count runs on 60 cycles of a 250 MHz clock, so the
* search starts on an idle converter 300 ns into the run. The converter's
* own clock follows from 250 ns. Bisection and sweep runs hold the logic in
* reset with no clock, because the clock buffer's supply current moved a
* sample's threshold by 3 mV.
vclock_fast clock_fast 0 pulse(0 {searching*vdd} 0 0.2n 0.2n 1.8n 4n 60)
vclock clock_source clock_fast pulse(0 {searching*vdd} 250n 0.5n 0.5n 15.125n 31.25n)
rclock clock_source clock_in 50
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reset and calibrate
* Reset is released at 20 ns with calibrate low, and calibrate rises at
* 300 ns. A nominal run lowers it and raises it again for a second search.
vreset reset_source 0 pwl(0 0 20n 0 20.2n {searching*vdd})
rreset reset_source rst_n 50
vcalibrate calibrate_source 0 pwl(0 0 300n 0 300.5n {searching*vdd}
+ 1650n {searching*vdd} 1650.5n {searching*vdd*(1-shifting)}
+ 1750n {searching*vdd*(1-shifting)} 1750.5n {searching*vdd})
rcalibrate calibrate_source calibrate 50
venable enable 0 0

* search with the logic
xlogic clk rst_n enable calibrate ready decision
+ sample boost hold cmp_clk
+ ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1 ref_p0
+ gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0
+ ref_n8 ref_n7 ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0
+ gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4 gnd_n3 gnd_n2 gnd_n1 gnd_n0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid calibrated
+ vdd 0 sar_logic

* take over in a bisection or sweep run
* Kit gates pass either the logic's sample, comparator clock and trim or the
* bench's own, so every run drives the same cells through the same buffers.
* A bisection run makes two comparisons at the search's pace, each holding
* from 2 ns into its 62.5 ns period and deciding half a clock period later,
* and reads the second, because the first after the operating point sat
* 0.4 mV away in a sample. A sweep holds each code for 24 ns of a 40 ns
* period, with the code changing 5 ns before each hold, while the units are
* parked.
.param bench_period={sweeping > 0.5 ? 40n : 62.5n} bench_hold={sweeping > 0.5 ? 24n : 31.25n}
vbench_sample bench_sample_source 0 pulse({bisecting*vdd} 0 2n 0.1n 0.1n {bench_hold} {bench_period})
rbench_sample bench_sample_source bench_sample 50
vbench_clock bench_clock_source 0 pulse(0 {bisecting*(1-sweeping)*vdd} 17.6n 0.5n 0.5n 15n 62.5n)
rbench_clock bench_clock_source bench_clock 50
vselect select 0 {bisecting*vdd}
vcode5 code5_static 0 {vdd}
vcode4 code4_static 0 0
vcode3 code3_static 0 0
vcode2 code2_static 0 0
vcode1 code1_static 0 0
vcode0 code0_static 0 0
vsweep5 code5 code5_static pulse(0 {sweeping*vdd} 1275n 0.1n 0.1n 1280n 2560n)
vsweep4 code4 code4_static pulse(0 {sweeping*vdd} 635n 0.1n 0.1n 640n 1280n)
vsweep3 code3 code3_static pulse(0 {sweeping*vdd} 315n 0.1n 0.1n 320n 640n)
vsweep2 code2 code2_static pulse(0 {sweeping*vdd} 155n 0.1n 0.1n 160n 320n)
vsweep1 code1 code1_static pulse(0 {sweeping*vdd} 75n 0.1n 0.1n 80n 160n)
vsweep0 code0 code0_static pulse(0 {sweeping*vdd} 35n 0.1n 0.1n 40n 80n)

xsample_or sample bench_sample 0 0 vdd vdd sample_either sky130_fd_sc_hd__or2_1
xclock_or cmp_clk bench_clock 0 0 vdd vdd clock_either sky130_fd_sc_hd__or2_1
xcomparator_clock clock_either 0 0 vdd vdd comparator_clock sky130_fd_sc_hd__clkbuf_2
xtrim5 trim5 code5 select 0 0 vdd vdd trim_in5 sky130_fd_sc_hd__mux2_1
xtrim4 trim4 code4 select 0 0 vdd vdd trim_in4 sky130_fd_sc_hd__mux2_1
xtrim3 trim3 code3 select 0 0 vdd vdd trim_in3 sky130_fd_sc_hd__mux2_1
xtrim2 trim2 code2 select 0 0 vdd vdd trim_in2 sky130_fd_sc_hd__mux2_1
xtrim1 trim1 code1 select 0 0 vdd vdd trim_in1 sky130_fd_sc_hd__mux2_1
xtrim0 trim0 code0 select 0 0 vdd vdd trim_in0 sky130_fd_sc_hd__mux2_1

* derive the hold phases as the top level does
xphases sample_either boost hold sample_top sample_switch sample_late boost_switch hold_cdac vdd 0 sar_phases

* hold both arrays with their bottoms on VCM
* The drivers' gates are static, so the arrays' control cells are left out
* and only the top-plate switches move.
xcdac_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_pd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_p vdd 0 sar_cdac
xcdac_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 bot_nd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_n vdd 0 sar_cdac
xsample_top_b sample_top 0 0 vdd vdd sample_top_b sky130_fd_sc_hd__inv_1

* decouple VREF as both arrays do
xdecouple vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=12 m=1
cwire_p top_p 0 20f
cwire_n top_n 0 20f
* leak the top plates as the top level does
* About 1 pA at 0.6 V from the switches' junctions. It also gives ngspice a
* DC path on the floating plates, where its Newton iterations stall without
* one since the trim's bridge hangs on them.
rleak_p top_p vcm 1t
rleak_n top_n vcm 1t

* trim the top plates
xtrim top_p top_n trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sample_top sample_late vref vcm vdd 0
+ sar_offset_trim

* compare
xcomparator top_n top_p comparator_clock outp outn vdd 0 sar_comparator

* load the outputs with the decision buffer and the ready path
xdecision outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_1
xready_or outp outn 0 0 vdd vdd either sky130_fd_sc_hd__or2_1
xready_delay1 either 0 0 vdd vdd ready_mid sky130_fd_sc_hd__dlygate4sd3_1
xready_delay2 ready_mid 0 0 vdd vdd ready_late sky130_fd_sc_hd__dlygate4sd3_1
xready_delay3 ready_late 0 0 vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1

* solve with Sparse
* KLU's Newton iterations stall here around the floating top plates and the
* trim's bridge, at about 28 a time point in the idle cycles. The first 30 ns
* at ss_cold took 16.6 s with KLU and 0.9 s with Sparse 1.3.
.save v(calibrated) v(cmp_clk) v(rst_n) v(calibrate) v(sample) v(hold) v(boost) v(temperature)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(outp) v(outn) v(either) v(top_n) v(top_p)
+ v(comparator_clock) v(sample_switch) v(input_level)

.control
set codes = ( )
set ends = ( )
set rounds = ( 1 )
if mismatch = 0
  set rounds = ( 1 2 )
end

* search
* A sample run searches once with no shift. A nominal run searches with
* +8 mV, then with -8 mV.
echo "calibration: search"
alterparam bisecting = 0
alterparam sweeping = 0
reset
if mismatch = 1
  tran 0.1n 1650n 0 2n
else
  tran 0.1n 3150n 0 2n
end
meas tran corner_temperature find v(temperature) at=1n
set corner_temperature = "$&corner_temperature"
meas tran started when v(calibrate)=$&half rise=1
foreach search $rounds
  meas tran done when v(calibrated)=$&half rise=$search
  let found = 0
  foreach bit 5 4 3 2 1 0
    meas tran bit_level find v(trim{$bit}) at=$&done
    if bit_level > half
      let found = found + 2^$bit
    end
  end
  set codes = ( $codes "$&found" )
  set ends = ( $ends "$&done" )
  echo "calibration: search $search ended at $&done s with code $&found"
end
let search_ns = 1e9*($ends[1] - started)
echo "search_ns = $&search_ns"

* check that no input switch closed
* With hold high through the search the phase cells keep the input switches
* open, and boost stays low.
meas tran input_switch_high max v(sample_switch) from=300n to=$ends[1]
meas tran boost_high max v(boost) from=300n to=$ends[1]
if input_switch_high > half or boost_high > half
  echo "error: an input switch closed during the search"
  quit 1
end
destroy all

* check the schedule
if mismatch = 0
  if $ends[1] > 1650e-9 or $ends[2] < 1750e-9
    echo "error: a search ended outside its window"
    quit 1
  end
end

* hand the comparator to the bench
alterparam bisecting = 1
reset

* find each residual by bisection
* Each residual is the input, in series with the shift of its search, at which
* the decision turns over, first within 3 mV and then within 40 mV. The held
* code of the first search is then judged at the other end of the junction
* range.
set cases = ( 1 )
set shifts = ( 0 )
set labels = ( calibrated )
if mismatch = 0
  set cases = ( 1 2 3 )
  set shifts = ( 8e-3 -8e-3 8e-3 )
  set labels = ( shifted shifted drift )
  set codes = ( $codes $codes[1] )
end
set other_temperature = 125
if $corner_temperature > 100
  set other_temperature = -40
end
set residuals = ( )
foreach case $cases
  set code = $codes[$case]
  if $case = 3
    option temp = $other_temperature
  end
  foreach bit 5 4 3 2 1 0
    let bit_level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vcode{$bit} dc = $&bit_level
  end
  let window = 3e-3
  let steps = 9
  let tries = 2
  while tries > 0
    let tries = tries - 1
    let low = -window
    let high = window
    while steps > 0
      let steps = steps - 1
      let middle = (low + high)/2
      let level = middle + $shifts[$case]
      alter vbisect_input dc = $&level
      tran 0.05n 87n 0 0.25n
      meas tran out_p find v(outp) at=86.4n
      meas tran out_n find v(outn) at=86.4n
      meas tran run_temperature find v(temperature) at=1n
      set run_temperature = "$&run_temperature"
      set verdict = 0
      if out_p > out_n
        set verdict = 1
      end
      destroy all
      if $verdict = 1
        let high = middle
      else
        let low = middle
      end
    end
    if tries > 0 and (low = -window or high = window)
      echo "calibration: the $labels[$case] threshold lies outside 3 mV, searching 40 mV"
      let window = 40e-3
      let steps = 13
    else
      let tries = 0
    end
  end
  if low = -window or high = window
    echo "calibration: the $labels[$case] residual lies at the edge of its window"
  end
  let residual = abs(low + high)/2
  set residuals = ( $residuals "$&residual" )

  * time a decision 5 mV past the threshold
  * The decision time follows the temperature, so it shows that a change of
  * temperature took effect.
  let level = (low + high)/2 + $shifts[$case] + 5e-3
  alter vbisect_input dc = $&level
  tran 0.05n 87n 0 0.25n
  meas tran clock_at when v(comparator_clock)=$&half rise=2
  meas tran decided_at when v(either)=$&half rise=2
  let decision_ns = 1e9*(decided_at - clock_at)
  set decision_ns = "$&decision_ns"
  destroy all
  echo "calibration: $labels[$case] residual $&residual V at code $code, $run_temperature C, decision $decision_ns ns"
  if $case = 1
    set corner_decision_ns = $decision_ns
  end
end

* report the residuals
if mismatch = 1
  let calibrated_offset_mv = 1e3*$residuals[1]
  echo "calibrated_code = $codes[1]"
  echo "calibrated_offset_mv = $&calibrated_offset_mv"
else
  let shifted_offset_mv = 1e3*$residuals[1]
  if $residuals[2] > $residuals[1]
    let shifted_offset_mv = 1e3*$residuals[2]
  end
  let drift_offset_mv = 1e3*$residuals[3]
  echo "shifted_codes = $codes[1] $codes[2]"
  echo "shifted_offset_mv = $&shifted_offset_mv"
  echo "corner_temperature = $corner_temperature"
  echo "drift_temperature = $run_temperature"
  echo "corner_decision_ns = $corner_decision_ns"
  echo "drift_decision_ns = $decision_ns"
  echo "drift_offset_mv = $&drift_offset_mv"
end

* read every code from the top plates
* The code counts up once every 40 ns, and each shift is read at the end of
* its hold, where the trim has settled. A 65th hold of code 0 with a 10 mV
* input gives the attenuation that refers every shift to the input.
if mismatch = 0
  echo "calibration: shift of every trim code"
  option temp = $corner_temperature
  alterparam sweeping = 1
  reset
  foreach bit 5 4 3 2 1 0
    alter vcode{$bit} dc = 0
  end
  alter vbisect_input dc = 0
  tran 0.1n 2602n 0 1n
  let difference = v(top_n) - v(top_p)
  meas tran with_input find difference at=2585.5n
  meas tran without_input find difference at=25.5n
  meas tran middle find difference at=1305.5n
  let attenuation = (with_input - without_input)/10e-3
  echo "attenuation = $&attenuation"
  let trim_step_mv = 0
  let smallest_step_mv = 1e3
  let code = 0
  while code < 64
    let at = (40*code + 25.5)*1e-9
    meas tran level find difference at=$&at
    let shift_mv = 1e3*(level - middle)/attenuation
    echo "calibration: code $&code shift $&shift_mv mV"
    if code = 0
      let low_end_mv = -shift_mv
    else
      let step_mv = shift_mv - previous_mv
      if step_mv > trim_step_mv
        let trim_step_mv = step_mv
      end
      if step_mv < smallest_step_mv
        let smallest_step_mv = step_mv
      end
    end
    let previous_mv = shift_mv
    let code = code + 1
  end
  let trim_range_mv = low_end_mv
  if previous_mv < low_end_mv
    let trim_range_mv = previous_mv
  end
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "smallest_step_mv = $&smallest_step_mv"
end

quit
.endc

.end
