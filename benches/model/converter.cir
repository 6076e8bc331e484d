model block run: transistor conversions of the eight DC inputs

.include setup_converter.spice

* solve with KLU
.option klu

* supplies through their source impedances
* The supplies stand from the start and the operating point sets every bias,
* the VCM buffer's included, so the conversions need no power-up time. No
* node is forced, because a forced node X left the buffer recovering for a
* microsecond after the release.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vreference vref_source 0 {vref}
rreference vref_source vref 10
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm_in 50

* clock and control
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rclock clock_source clk_in 50
vreset rst_n 0 pwl(0 0 40n 0 40.5n {vdd})
venable enable 0 {vdd}
vcalibrate calibrate 0 0

* inputs
* The first input also feeds the warm-up conversion, and each later input is
* applied 250 ns before its conversion starts.
.param in1=-0.592969 in2=-0.36 in3=-0.12 in4=0.12 in5=0.36 in6=0.592969 in7=-1.08 in8=1.08
vinput_p input_p 0 pwl(0 {vcm+in1/2}
+ 875n {vcm+in1/2} 876n {vcm+in2/2} 1375n {vcm+in2/2} 1376n {vcm+in3/2} 1875n {vcm+in3/2} 1876n {vcm+in4/2}
+ 2375n {vcm+in4/2} 2376n {vcm+in5/2} 2875n {vcm+in5/2} 2876n {vcm+in6/2} 3375n {vcm+in6/2} 3376n {vcm+in7/2}
+ 3875n {vcm+in7/2} 3876n {vcm+in8/2})
vinput_n input_n 0 pwl(0 {vcm-in1/2}
+ 875n {vcm-in1/2} 876n {vcm-in2/2} 1375n {vcm-in2/2} 1376n {vcm-in3/2} 1875n {vcm-in3/2} 1876n {vcm-in4/2}
+ 2375n {vcm-in4/2} 2376n {vcm-in5/2} 2875n {vcm-in5/2} 2876n {vcm-in6/2} 3375n {vcm-in6/2} 3376n {vcm-in7/2}
+ 3875n {vcm-in7/2} 3876n {vcm-in8/2})
rinput_p input_p vin_p 100
rinput_n input_n vin_n 100

* converter
xadc vin_p vin_n vcm_in vref clk_in clk
+ sample boost hold cmp_clk
+ ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1 ref_p0
+ gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0
+ ref_n8 ref_n7 ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0
+ gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4 gnd_n3 gnd_n2 gnd_n1 gnd_n0
+ trim5 trim4 trim3 trim2 trim1 trim0 ready decision vdd 0 sar_adc
xlogic clk rst_n enable calibrate ready decision
+ sample boost hold cmp_clk
+ ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1 ref_p0
+ gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0
+ ref_n8 ref_n7 ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0
+ gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4 gnd_n3 gnd_n2 gnd_n1 gnd_n0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid calibrated
+ vdd 0 sar_logic

* run nine conversions
.save v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0) v(xadc.vcm) v(xadc.sample_top)
.tran 1n 4630n 0 1n
.control
run
wrdata codes.txt v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* read VCM at the sampling instant of each used conversion
meas tran vcm_bias find v(xadc.vcm) at=0
foreach conversion 2 3 4 5 6 7 8 9
  meas tran sampled_at when v(xadc.sample_top)=@HALF@ fall=$conversion
  meas tran sampled_vcm find v(xadc.vcm) at=$&sampled_at
  let error_mv = 1000*abs(sampled_vcm - vcm_bias)
  echo "vcm_error $conversion $&error_mv"
end
quit
.endc

.end
