SAR ADC DC transfer

.include converter_rig.spice
.include ../spice/sar_logic_cosim.spice

* inputs
* Each input is applied 250 ns before its conversion starts, so it has settled
* when tracking begins. Conversion 1 is a warm-up, conversion 2 the zero input,
* and two inputs sit 3 LSB inside the capacitor 8 thresholds at half scale.
* The -0.9 FS input comes right before the +0.9 FS one, the worst start of
* tracking for the input switches' gate oxide.
.param in1=-0.592969 in2=-0.36 in3=-0.12 in4=0.12 in5=0.36 in6=0.592969 in7=-1.08 in8=1.08
vinput_p input_p 0 pwl(0 {vcm}
+ 1375n {vcm} 1376n {vcm+in1/2} 1875n {vcm+in1/2} 1876n {vcm+in2/2} 2375n {vcm+in2/2} 2376n {vcm+in3/2}
+ 2875n {vcm+in3/2} 2876n {vcm+in4/2} 3375n {vcm+in4/2} 3376n {vcm+in5/2} 3875n {vcm+in5/2} 3876n {vcm+in6/2}
+ 4375n {vcm+in6/2} 4376n {vcm+in7/2} 4875n {vcm+in7/2} 4876n {vcm+in8/2})
vinput_n input_n 0 pwl(0 {vcm}
+ 1375n {vcm} 1376n {vcm-in1/2} 1875n {vcm-in1/2} 1876n {vcm-in2/2} 2375n {vcm-in2/2} 2376n {vcm-in3/2}
+ 2875n {vcm-in3/2} 2876n {vcm-in4/2} 3375n {vcm-in4/2} 3376n {vcm-in5/2} 3875n {vcm-in5/2} 3876n {vcm-in6/2}
+ 4375n {vcm-in6/2} 4376n {vcm-in7/2} 4875n {vcm-in7/2} 4876n {vcm-in8/2})
rinput_p input_p vin_p 100
rinput_n input_n vin_n 100

* measure gate-oxide stress
.include ../build/benches/stress_measures.spice

* solve with KLU
.option klu

* run ten conversions
* The largest step is given apart from the print step, because ngspice
* derives its smallest step and breakpoint spacing from it, and a 0.05 ns
* print step alone made the run stall at a clock edge.
.save v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0)
.tran 1n 5630n 0 1n
.control
run
wrdata codes.txt v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* stop before batch mode runs the deck again
quit
.endc

.end
