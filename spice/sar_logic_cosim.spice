* SAR control through d_cosim

.subckt sar_logic clk rst_n enable calibrate ready decision
+ sample boost hold cmp_clk ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1
+ ref_p0 gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0 ref_n8 ref_n7
+ ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0 gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4
+ gnd_n3 gnd_n2 gnd_n1 gnd_n0 trim5 trim4 trim3 trim2 trim1 trim0 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0 valid calibrated
+ vdd vss

* bridge inputs
* The thresholds follow the corner's supply, and every bridge delay is set
* explicitly because the XSPICE default is 1 ns.
ainputs [clk rst_n enable calibrate ready decision] [clk_d rst_n_d enable_d calibrate_d ready_d decision_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* run the Verilator model
acontrol [clk_d rst_n_d enable_d calibrate_d ready_d decision_d]
+ [sample_d boost_d hold_d cmp_clk_d ref_p8_d ref_p7_d ref_p6_d ref_p5_d ref_p4_d ref_p3_d ref_p2_d ref_p1_d
+ ref_p0_d gnd_p8_d gnd_p7_d gnd_p6_d gnd_p5_d gnd_p4_d gnd_p3_d gnd_p2_d gnd_p1_d gnd_p0_d ref_n8_d ref_n7_d
+ ref_n6_d ref_n5_d ref_n4_d ref_n3_d ref_n2_d ref_n1_d ref_n0_d gnd_n8_d gnd_n7_d gnd_n6_d gnd_n5_d gnd_n4_d
+ gnd_n3_d gnd_n2_d gnd_n1_d gnd_n0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d calibrated_d]
+ sar_control
.model sar_control d_cosim simulation="$ROOT/build/logic/sar_logic.so" delay=20p

* bridge outputs
aoutputs [sample_d boost_d hold_d cmp_clk_d ref_p8_d ref_p7_d ref_p6_d ref_p5_d ref_p4_d ref_p3_d ref_p2_d ref_p1_d
+ ref_p0_d gnd_p8_d gnd_p7_d gnd_p6_d gnd_p5_d gnd_p4_d gnd_p3_d gnd_p2_d gnd_p1_d gnd_p0_d ref_n8_d ref_n7_d
+ ref_n6_d ref_n5_d ref_n4_d ref_n3_d ref_n2_d ref_n1_d ref_n0_d gnd_n8_d gnd_n7_d gnd_n6_d gnd_n5_d gnd_n4_d
+ gnd_n3_d gnd_n2_d gnd_n1_d gnd_n0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d calibrated_d]
+ [sample boost hold cmp_clk ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1
+ ref_p0 gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0 ref_n8 ref_n7
+ ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0 gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4
+ gnd_n3 gnd_n2 gnd_n1 gnd_n0 trim5 trim4 trim3 trim2 trim1 trim0 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0 valid calibrated]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f

.ends sar_logic
