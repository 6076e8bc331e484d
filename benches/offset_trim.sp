Offset trim on the top plates

.include ../build/xschem/sar_comparator.spice
.include ../build/xschem/sar_offset_trim.spice
.include ../spice/sar_dac.spice
.csparam half={vdd/2}

* Each code is held for one track and one hold of a clock cycle each.
.param cycle=31.25n period={2*cycle}

* feed the supplies
vmain main_source 0 {vdd}
rmain main_source vdd 0.5
vreference reference_source 0 {vref}
rreference reference_source vref 10
vcommon common_source 0 {vcm}
rcommon common_source vcm 50

* derive the phases as the top level does
* The first period is a warm-up hold at code 0.
vsample sample_source 0 pulse({vdd} 0 {cycle} 0.5n 0.5n {cycle-0.5n} {period})
rsample sample_source sample 50
xsample_buf sample 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xsample_top sample_b 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
xpark_delay1 sample_b 0 0 vdd vdd sample_mid sky130_fd_sc_hd__dlygate4sd3_1
xpark_delay2 sample_mid 0 0 vdd vdd park sky130_fd_sc_hd__dlygate4sd3_1

* step the code
* The codes are 0, 1, 2, 4, 8, 16, 31, 32, 33 and 63, one a period after a
* warm-up period at code 0, and each changes in the middle of a track. The
* last period holds 63 and swaps to 0 and back while park is low, as a reset
* of the logic can.
vcode5 code5_source 0 pwl(0 0 '8.25*period' 0 '8.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
vcode4 code4_source 0 pwl(0 0 '6.25*period' 0 '6.25*period+0.5n' {vdd} '8.25*period' {vdd} '8.25*period+0.5n' 0
+ '10.25*period' 0 '10.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
vcode3 code3_source 0 pwl(0 0 '5.25*period' 0 '5.25*period+0.5n' {vdd} '6.25*period' {vdd} '6.25*period+0.5n' 0
+ '7.25*period' 0 '7.25*period+0.5n' {vdd} '8.25*period' {vdd} '8.25*period+0.5n' 0
+ '10.25*period' 0 '10.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
vcode2 code2_source 0 pwl(0 0 '4.25*period' 0 '4.25*period+0.5n' {vdd} '5.25*period' {vdd} '5.25*period+0.5n' 0
+ '7.25*period' 0 '7.25*period+0.5n' {vdd} '8.25*period' {vdd} '8.25*period+0.5n' 0
+ '10.25*period' 0 '10.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
vcode1 code1_source 0 pwl(0 0 '3.25*period' 0 '3.25*period+0.5n' {vdd} '4.25*period' {vdd} '4.25*period+0.5n' 0
+ '7.25*period' 0 '7.25*period+0.5n' {vdd} '8.25*period' {vdd} '8.25*period+0.5n' 0
+ '10.25*period' 0 '10.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
vcode0 code0_source 0 pwl(0 0 '2.25*period' 0 '2.25*period+0.5n' {vdd} '3.25*period' {vdd} '3.25*period+0.5n' 0
+ '7.25*period' 0 '7.25*period+0.5n' {vdd} '8.25*period' {vdd} '8.25*period+0.5n' 0
+ '9.25*period' 0 '9.25*period+0.5n' {vdd} '11.7*period' {vdd} '11.7*period+0.5n' 0
+ '11.85*period' 0 '11.85*period+0.5n' {vdd})
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50
xcode0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xcode1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xcode2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xcode3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xcode4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xcode5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* load the top plates with both arrays, their bottoms on VCM
xcdac_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd sample_top vref vcm vdd 0 sar_dac
xcdac_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd sample_top vref vcm vdd 0 sar_dac
cwire_p topp 0 20f
cwire_n topn 0 20f
rleak_p topp vcm 1t
rleak_n topn vcm 1t

* hold the comparator in reset on the top plates
xcomparator topn topp 0 outp outn vdd 0 sar_comparator

xdut topp topn trim5 trim4 trim3 trim2 trim1 trim0 sample_top park vref vcm vdd 0 sar_offset_trim

* integrate with gear, because trapezoidal ringing on the driven plates reads
* as up to 0.35 mV of false settling error at ss_cold
.option method=gear klu
.save v(topp) v(topn) v(park) v(vref) v(xdut.ref_gate5) v(xdut.gnd_gate5)

.control
set num_threads=1
set codes = ( 0 1 2 4 8 16 31 32 33 63 )

* run the codes
echo "offset_trim: ten codes and a swap while park is low"
tran 0.5n 750n 0 2n
let difference = v(topn) - v(topp)
echo "offset_trim: transient done"

* read each code late in its hold
let levels = vector(64)
let held = vector(64)
let period = 62.5e-9
let index = 0
foreach code $codes
  let late = period*(index + 2) - 1e-9
  meas tran level find difference at=$&late
  let levels[$code] = level
  let held[$code] = 1
  let index = index + 1
end
let shifts = levels - levels[32]

* predict every code from its bits
* The array is linear, so each code's shift is the sum of its bits' own
* shifts. The measured codes 31, 33 and 63 check the sum.
let predicted = vector(64)
let code = 0
while code < 64
  let predicted[code] = shifts[0]
  let bit = 0
  while bit < 6
    let weight = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
    let predicted[code] = predicted[code] + weight*(shifts[2^bit] - shifts[0])
    let bit = bit + 1
  end
  let code = code + 1
end
let trim_sum_error_mv = 0
foreach code $codes
  let error = 1e3*abs(predicted[$code] - shifts[$code])
  if error > trim_sum_error_mv
    let trim_sum_error_mv = error
  end
  let shift_mv = 1e3*shifts[$code]
  echo "offset_trim: code $code shift $&shift_mv mV"
end

* take the range and the largest step
let low_end = shifts[32] - shifts[0]
let high_end = shifts[63] - shifts[32]
let trim_range_mv = 1e3*low_end
if high_end < low_end
  let trim_range_mv = 1e3*high_end
end
let trim_step_mv = 0
let trim_min_step_mv = 1
let code = 1
while code < 64
  let upper = predicted[code]
  if held[code] = 1
    let upper = shifts[code]
  end
  let lower = predicted[code - 1]
  if held[code - 1] = 1
    let lower = shifts[code - 1]
  end
  let step = 1e3*(upper - lower)
  if abs(step) > trim_step_mv
    let trim_step_mv = abs(step)
  end
  if step < trim_min_step_mv
    let trim_min_step_mv = step
  end
  let code = code + 1
end

* settle codes 0 and 63 from the fall of park
meas tran park_low_0 when v(park)=$&half fall=2
meas tran park_low_63 when v(park)=$&half fall=11
let early_0 = park_low_0 + 12e-9
let early_63 = park_low_63 + 12e-9
meas tran settling_0 find difference at=$&early_0
meas tran settling_63 find difference at=$&early_63
let settle_0_mv = 1e3*abs(settling_0 - levels[0])
let settle_63_mv = 1e3*abs(settling_63 - levels[63])
let settle_mv = settle_0_mv
if settle_63_mv > settle_mv
  let settle_mv = settle_63_mv
end
let trim_zero_mv = 1e3*abs(levels[32])

* check that the VREF and ground drivers of group 5 never conduct together
* The figure is the smaller of the two drives, pfet source-gate and nfet
* gate-source, at its largest over the whole run, and it must stay below
* either threshold.
let drive_p = v(vref) - v(xdut.ref_gate5)
let drive_n = v(xdut.gnd_gate5)
let overlap = (drive_p + drive_n - abs(drive_p - drive_n))/2
meas tran driver_overlap_v max overlap

echo "trim_step_mv = $&trim_step_mv"
echo "trim_min_step_mv = $&trim_min_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_sum_error_mv = $&trim_sum_error_mv"
echo "trim_zero_mv = $&trim_zero_mv"
echo "settle_0_mv = $&settle_0_mv"
echo "settle_63_mv = $&settle_63_mv"
echo "settle_mv = $&settle_mv"
echo "driver_overlap_v = $&driver_overlap_v"
quit
.endc

.end
