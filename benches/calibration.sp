SAR ADC offset calibration

.include ../build/xschem/sar_comparator.spice
.include ../spice/sar_logic_cosim.spice
.csparam mismatch=mc_mm_switch
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam common={vcm}

* choose the run
* A search run lets the logic calibrate three times. A bisection run holds the
* logic in reset and takes one decision at a time, with the trim code and the
* input level on sources that the control block alters.
.param bisecting=0 searching={1-bisecting}

* feed the supplies
vmain main_source 0 {vdd}
rmain main_source vdd 0.5
vreference reference_source 0 {vref}
rreference reference_source vref 10

* set the input and its shift
* Each array samples its own VCM level on its top plate, so a shift sits in
* series with the comparator's input. The search run adds 8 mV one way for the
* second search and the other way for the third. A bisection run sets the
* level and its shift on vlevel_n and vlevel_p.
vlevel_n level_n_source 0 {vcm}
vshift_n shift_n level_n_source pwl(0 0 2175n 0 2176n {searching*4m} 3000n {searching*4m} 3001n {-searching*4m})
rlevel_n shift_n vcm_n 50
vlevel_p level_p_source 0 {vcm}
vshift_p shift_p level_p_source pwl(0 0 2175n 0 2176n {-searching*4m} 3000n {-searching*4m} 3001n {searching*4m})
rlevel_p shift_p vcm_p 50

* load the inputs with both arrays, array N on inp and array P on inn
* The plates sit at VCM with static gates. Only the top-plate switches move.
xcdac_n inp bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_n vdd 0 sar_cdac
xcdac_p inn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_p vdd 0 sar_cdac
cwire_n inp 0 20f
cwire_p inn 0 20f

* clock the logic
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rclock clock_source clock_in 50
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reset and calibrate
* Reset is released at 40 ns with calibrate high, so the first search waits
* for the VCM buffer as after power-up. calibrate then rises twice more while
* the logic is idle.
vreset reset_source 0 pwl(0 0 40n 0 40.5n {searching*vdd})
rreset reset_source rst_n 50
vcalibrate calibrate_source 0 pwl(0 {searching*vdd} 2150n {searching*vdd} 2150.5n 0
+ 2200n 0 2200.5n {searching*vdd} 2975n {searching*vdd} 2975.5n 0
+ 3025n 0 3025.5n {searching*vdd})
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

* take over in a bisection run
* Kit gates pass either the logic's sample, comparator clock and trim or the
* bench's own, so both runs drive the same cells through the same buffers.
vbench_sample bench_sample_source 0 pwl(0 {bisecting*vdd} 2n {bisecting*vdd} 2.5n 0)
rbench_sample bench_sample_source bench_sample 50
vbench_clock bench_clock_source 0 pwl(0 0 4.5n 0 5n {bisecting*vdd})
rbench_clock bench_clock_source bench_clock 50
vselect select 0 {bisecting*vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xsample_or sample bench_sample 0 0 vdd vdd sample_either sky130_fd_sc_hd__or2_1
xsample_top sample_either 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
xsample_top_b sample_top 0 0 vdd vdd sample_top_b sky130_fd_sc_hd__inv_1
xclock_or cmp_clk bench_clock 0 0 vdd vdd clock_either sky130_fd_sc_hd__or2_1
xcomparator_clock clock_either 0 0 vdd vdd comparator_clock sky130_fd_sc_hd__clkbuf_2
xtrim5 trim5 code5 select 0 0 vdd vdd trim_in5 sky130_fd_sc_hd__mux2_1
xtrim4 trim4 code4 select 0 0 vdd vdd trim_in4 sky130_fd_sc_hd__mux2_1
xtrim3 trim3 code3 select 0 0 vdd vdd trim_in3 sky130_fd_sc_hd__mux2_1
xtrim2 trim2 code2 select 0 0 vdd vdd trim_in2 sky130_fd_sc_hd__mux2_1
xtrim1 trim1 code1 select 0 0 vdd vdd trim_in1 sky130_fd_sc_hd__mux2_1
xtrim0 trim0 code0 select 0 0 vdd vdd trim_in0 sky130_fd_sc_hd__mux2_1

* compare
xdut inp inn comparator_clock trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 outp outn vdd 0
+ sar_comparator

* load the outputs with the decision buffer and the ready path
xdecision outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_1
xready_or outp outn 0 0 vdd vdd either sky130_fd_sc_hd__or2_1
xready_delay1 either 0 0 vdd vdd ready_mid sky130_fd_sc_hd__dlygate4sd3_1
xready_delay2 ready_mid 0 0 vdd vdd ready_late sky130_fd_sc_hd__dlygate4sd3_1
xready_delay3 ready_late 0 0 vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1

* solve with KLU
.option klu
.save v(calibrated) v(cmp_clk) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(outp) v(outn)

.control
* search three times
echo "calibration: three searches"
alterparam bisecting = 0
reset
tran 0.1n 3800n 0 2n
meas tran released when v(rst_n)=$&half rise=1
meas tran first_comparison when v(cmp_clk)=$&half rise=1
let first_comparison_ns = 1e9*(first_comparison - released)
echo "first_comparison_ns = $&first_comparison_ns"
set codes = ( )
set ends = ( )
foreach search 1 2 3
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
destroy all

* check the schedule
* Each shift must change only after the search before it has ended, or the
* figures would mix two inputs.
if $ends[1] > 2150e-9 or $ends[2] < 2200e-9 or $ends[2] > 2975e-9 or $ends[3] < 3025e-9
  echo "error: a search ended outside its window"
  quit 1
end

* hand the comparator to the bench
* Sources are altered from here on, so the circuit and its mismatch draw are
* kept for every decision.
alterparam bisecting = 1
reset

* find each residual by bisection
set shifts = ( 0 8e-3 -8e-3 )
set residuals = ( )
foreach search 1 2 3
  set code = $codes[$search]
  foreach bit 5 4 3 2 1 0
    let bit_level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vcode{$bit} dc = $&bit_level
  end
  let low = -25e-3
  let high = 25e-3
  repeat 12
    let middle = (low + high)/2
    let level_n = common + (middle + $shifts[$search])/2
    let level_p = common - (middle + $shifts[$search])/2
    alter vlevel_n dc = $&level_n
    alter vlevel_p dc = $&level_p
    tran 0.05n 8.5n 0 0.25n
    meas tran out_p find v(outp) at=8.4n
    meas tran out_n find v(outn) at=8.4n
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
  let residual = abs(low + high)/2
  set residuals = ( $residuals "$&residual" )
  echo "calibration: residual $&residual V at code $code after search $search"
end
let calibrated_offset_mv = 1e3*$residuals[1]
let shifted_offset_mv = 1e3*$residuals[2]
if $residuals[3] > $residuals[2]
  let shifted_offset_mv = 1e3*$residuals[3]
end
echo "calibrated_offset_mv = $&calibrated_offset_mv"
echo "shifted_offset_mv = $&shifted_offset_mv"

* sweep every code in a run without mismatch
* The middle code, both ends and each single-bit code are searched over the
* whole window. Every other code is searched first within 0.12 mV of the sum
* of its bits' shifts, and over 1.5 mV when it falls outside.
if mismatch = 0
  echo "calibration: threshold of every trim code"
  let thresholds = vector(64)
  foreach code 32 0 63 1 2 4 8 16 3 5 6 7 9 10 11 12 13 14 15 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
    foreach bit 5 4 3 2 1 0
      let bit_level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
      alter vcode{$bit} dc = $&bit_level
    end
    let low = -25e-3
    let high = 25e-3
    let steps = 12
    let whole = 1
    if $code = 3 or ($code > 4 and $code <> 8 and $code <> 16 and $code <> 32 and $code < 63)
      let predicted = thresholds[0]
      foreach bit 5 4 3 2 1 0
        let weight = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
        let predicted = predicted + weight*(thresholds[2^$bit] - thresholds[0])
      end
      let low = predicted - 0.12e-3
      let high = predicted + 0.12e-3
      let steps = 4
      let whole = 0
    end
    let tries = 2
    while tries > 0
      let tries = tries - 1
      let first_low = low
      let first_high = high
      while steps > 0
        let steps = steps - 1
        let middle = (low + high)/2
        let level_n = common + middle/2
        let level_p = common - middle/2
        alter vlevel_n dc = $&level_n
        alter vlevel_p dc = $&level_p
        tran 0.05n 8.5n 0 0.25n
        meas tran out_p find v(outp) at=8.4n
        meas tran out_n find v(outn) at=8.4n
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
      if whole = 0 and (low = first_low or high = first_high)
        let low = predicted - 1.5e-3
        let high = predicted + 1.5e-3
        let steps = 8
        let whole = 1
        echo "calibration: code $code lies away from its predicted threshold"
      else
        let tries = 0
      end
    end
    if low = -25e-3 or high = 25e-3 or low = first_low or high = first_high
      echo "error: the threshold of code $code lies outside its window"
      quit 1
    end
    let thresholds[$code] = (low + high)/2
  end
  let low_end = thresholds[0] - thresholds[32]
  let high_end = thresholds[32] - thresholds[63]
  let trim_range_mv = 1e3*low_end
  if high_end < low_end
    let trim_range_mv = 1e3*high_end
  end
  let trim_step_mv = 0
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let difference = 1e3*abs(thresholds[$code - 1] - thresholds[$code])
    if difference > trim_step_mv
      let trim_step_mv = difference
    end
  end
  echo "calibration: thresholds in volts from code 0 to 63"
  print thresholds
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_mv = $&trim_step_mv"
end

quit
.endc

.end
