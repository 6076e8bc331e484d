* Converter testbench rig

.include ../spice/sar_adc.spice

* supplies through their source impedances
* The supply ramps up, so every bench starts the converter from power-up.
* VREF ramps with it. A reference that stands while vdd is still low finds the
* arrays' VREF drivers on, because their gates then sit at ground, and the
* VCM swing that follows drives the comparator's tail below ground.
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 0.5
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm_in 50

* clock and control
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rclock clock_source clk_in 50
* Reset is released 540 ns after the supply starts, past the power-up time
* of the VCM buffer, so no conversion runs on a VCM still rising.
vreset rst_n 0 pwl(0 0 540n 0 540.5n {vdd})
* Enable stays high and calibrate low unless a deck sets these times after
* including the rig. The defaults lie far beyond every run.
.param pause_from=1 pause_to=2 calibrate_at=1
venable enable 0 pwl(0 {vdd} {pause_from} {vdd} {pause_from+0.5n} 0 {pause_to} 0 {pause_to+0.5n} {vdd})
vcalibrate calibrate 0 pwl(0 0 {calibrate_at} 0 {calibrate_at+0.5n} {vdd})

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
