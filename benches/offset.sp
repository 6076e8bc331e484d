SAR ADC offset at zero input

.include converter_rig.spice
.include ../spice/sar_logic_cosim.spice

* draw device mismatch
.param mc_mm_switch=1

* zero input
vinput_p input_p 0 {vcm}
vinput_n input_n 0 {vcm}
rinput_p input_p vin_p 100
rinput_n input_n vin_n 100

* solve with KLU
.option klu

* run a warm-up and one conversion
* The largest step is given apart from the print step, because ngspice
* derives its smallest step and breakpoint spacing from it, and a 0.05 ns
* print step alone made the run stall at a clock edge.
.save v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0)
.tran 1n 1630n 0 1n
.control
run
wrdata codes.txt v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* stop before batch mode runs the deck again
quit
.endc

.end
