SAR ADC power with the routed logic

.include converter_rig.spice
.include ../build/logic/sar_logic_gates.spice

* inputs
* Conversion 2 converts +0.36 V and conversion 3 converts -0.36 V.
vinput_p input_p 0 pwl(0 {vcm} 875n {vcm} 876n {vcm+0.18} 1375n {vcm+0.18} 1376n {vcm-0.18})
vinput_n input_n 0 pwl(0 {vcm} 875n {vcm} 876n {vcm-0.18} 1375n {vcm-0.18} 1376n {vcm+0.18})
rinput_p input_p vin_p 100
rinput_n input_n vin_n 100

* solve with KLU
.option klu

* run four conversions
* The largest step is given apart from the print step, because ngspice
* derives its smallest step and breakpoint spacing from it, and a 0.05 ns
* print step alone made the run stall at a clock edge.
.save v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0) i(vsupply) i(vreference) i(vcommon)
+ v(vdd_source) v(vref_source) v(vcm_source)
.tran 1n 2150n 0 1n

.control
run

* average supply power over conversions 2 and 3
let supply_power = -v(vdd_source)*i(vsupply)
let reference_power = -v(vref_source)*i(vreference)
let common_power = -v(vcm_source)*i(vcommon)
meas tran supply_w avg supply_power from=1125n to=2125n
meas tran reference_w avg reference_power from=1125n to=2125n
meas tran common_w avg common_power from=1125n to=2125n
let power_mw = (supply_w + reference_w + common_w)*1e3
echo "power_mw = $&power_mw"

wrdata codes.txt v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* stop before batch mode runs the deck again
quit
.endc

.end
