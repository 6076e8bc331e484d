* SAR ADC top level

.include sar_dac.spice
.include sar_phases.spice

.subckt sar_adc vin_p vin_n vcm_in vref clk_in clk
+ sample boost hold cmp_clk
+ ref_p8 ref_p7 ref_p6 ref_p5 ref_p4 ref_p3 ref_p2 ref_p1 ref_p0
+ gnd_p8 gnd_p7 gnd_p6 gnd_p5 gnd_p4 gnd_p3 gnd_p2 gnd_p1 gnd_p0
+ ref_n8 ref_n7 ref_n6 ref_n5 ref_n4 ref_n3 ref_n2 ref_n1 ref_n0
+ gnd_n8 gnd_n7 gnd_n6 gnd_n5 gnd_n4 gnd_n3 gnd_n2 gnd_n1 gnd_n0
+ trim5 trim4 trim3 trim2 trim1 trim0 ready decision vdd vss

* buffer clock
xclock clk_in vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* buffer switch controls

xref_p8 ref_p8 vss vss vdd vdd ref_p8_b sky130_fd_sc_hd__buf_2
xref_p7 ref_p7 vss vss vdd vdd ref_p7_b sky130_fd_sc_hd__buf_2
xref_p6 ref_p6 vss vss vdd vdd ref_p6_b sky130_fd_sc_hd__buf_2
xref_p5 ref_p5 vss vss vdd vdd ref_p5_b sky130_fd_sc_hd__buf_2
xref_p4 ref_p4 vss vss vdd vdd ref_p4_b sky130_fd_sc_hd__buf_2
xref_p3 ref_p3 vss vss vdd vdd ref_p3_b sky130_fd_sc_hd__buf_2
xref_p2 ref_p2 vss vss vdd vdd ref_p2_b sky130_fd_sc_hd__buf_2
xref_p1 ref_p1 vss vss vdd vdd ref_p1_b sky130_fd_sc_hd__buf_2
xref_p0 ref_p0 vss vss vdd vdd ref_p0_b sky130_fd_sc_hd__buf_2
xgnd_p8 gnd_p8 vss vss vdd vdd gnd_p8_b sky130_fd_sc_hd__buf_2
xgnd_p7 gnd_p7 vss vss vdd vdd gnd_p7_b sky130_fd_sc_hd__buf_2
xgnd_p6 gnd_p6 vss vss vdd vdd gnd_p6_b sky130_fd_sc_hd__buf_2
xgnd_p5 gnd_p5 vss vss vdd vdd gnd_p5_b sky130_fd_sc_hd__buf_2
xgnd_p4 gnd_p4 vss vss vdd vdd gnd_p4_b sky130_fd_sc_hd__buf_2
xgnd_p3 gnd_p3 vss vss vdd vdd gnd_p3_b sky130_fd_sc_hd__buf_2
xgnd_p2 gnd_p2 vss vss vdd vdd gnd_p2_b sky130_fd_sc_hd__buf_2
xgnd_p1 gnd_p1 vss vss vdd vdd gnd_p1_b sky130_fd_sc_hd__buf_2
xgnd_p0 gnd_p0 vss vss vdd vdd gnd_p0_b sky130_fd_sc_hd__buf_2
xref_n8 ref_n8 vss vss vdd vdd ref_n8_b sky130_fd_sc_hd__buf_2
xref_n7 ref_n7 vss vss vdd vdd ref_n7_b sky130_fd_sc_hd__buf_2
xref_n6 ref_n6 vss vss vdd vdd ref_n6_b sky130_fd_sc_hd__buf_2
xref_n5 ref_n5 vss vss vdd vdd ref_n5_b sky130_fd_sc_hd__buf_2
xref_n4 ref_n4 vss vss vdd vdd ref_n4_b sky130_fd_sc_hd__buf_2
xref_n3 ref_n3 vss vss vdd vdd ref_n3_b sky130_fd_sc_hd__buf_2
xref_n2 ref_n2 vss vss vdd vdd ref_n2_b sky130_fd_sc_hd__buf_2
xref_n1 ref_n1 vss vss vdd vdd ref_n1_b sky130_fd_sc_hd__buf_2
xref_n0 ref_n0 vss vss vdd vdd ref_n0_b sky130_fd_sc_hd__buf_2
xgnd_n8 gnd_n8 vss vss vdd vdd gnd_n8_b sky130_fd_sc_hd__buf_2
xgnd_n7 gnd_n7 vss vss vdd vdd gnd_n7_b sky130_fd_sc_hd__buf_2
xgnd_n6 gnd_n6 vss vss vdd vdd gnd_n6_b sky130_fd_sc_hd__buf_2
xgnd_n5 gnd_n5 vss vss vdd vdd gnd_n5_b sky130_fd_sc_hd__buf_2
xgnd_n4 gnd_n4 vss vss vdd vdd gnd_n4_b sky130_fd_sc_hd__buf_2
xgnd_n3 gnd_n3 vss vss vdd vdd gnd_n3_b sky130_fd_sc_hd__buf_2
xgnd_n2 gnd_n2 vss vss vdd vdd gnd_n2_b sky130_fd_sc_hd__buf_2
xgnd_n1 gnd_n1 vss vss vdd vdd gnd_n1_b sky130_fd_sc_hd__buf_2
xgnd_n0 gnd_n0 vss vss vdd vdd gnd_n0_b sky130_fd_sc_hd__buf_2

* derive hold phases
xphases sample boost hold sample_top sample_switch sample_late boost_switch hold_cdac vdd vss sar_phases

* sample inputs

xbootstrap_p vin_p sample_switch boost_switch bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_pd vdd vss sar_bootstrap
xbootstrap_n vin_n sample_switch boost_switch bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 bot_nd vdd vss sar_bootstrap

* switch arrays
xcdac_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_pd
+ ref_p8_b ref_p7_b ref_p6_b ref_p5_b ref_p4_b ref_p3_b ref_p2_b ref_p1_b ref_p0_b
+ gnd_p8_b gnd_p7_b gnd_p6_b gnd_p5_b gnd_p4_b gnd_p3_b gnd_p2_b gnd_p1_b gnd_p0_b
+ hold_cdac sample_top vref vcm vdd vss sar_dac
xcdac_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 bot_nd
+ ref_n8_b ref_n7_b ref_n6_b ref_n5_b ref_n4_b ref_n3_b ref_n2_b ref_n1_b ref_n0_b
+ gnd_n8_b gnd_n7_b gnd_n6_b gnd_n5_b gnd_n4_b gnd_n3_b gnd_n2_b gnd_n1_b gnd_n0_b
+ hold_cdac sample_top vref vcm vdd vss sar_dac

* trim the offset
* The trim's units on topp track VCM with the top plates and move at the hold,
* after the top plates have opened.
xtrim top_p top_n trim5 trim4 trim3 trim2 trim1 trim0 sample_top sample_late vref vcm vdd vss sar_offset_trim

* compare top plates
* topn sits above topp exactly when vin_p is above vin_n, so topn is the positive input.
xcmp_clock cmp_clk vss vss vdd vdd cmp_clk_b sky130_fd_sc_hd__clkbuf_2
xcomparator top_n top_p cmp_clk_b outp outn vdd vss sar_comparator

* make ready
* Three delay cells keep the decision ahead of ready by more than the bit
* register's setup plus its capture mux in the routed logic at the slow
* corner. One cell left 0.35 ns at ff_hot, and two left the routed logic
* 0.064 ns short of setup.
xready_or outp outn vss vss vdd vdd either sky130_fd_sc_hd__or2_1
xready_delay1 either vss vss vdd vdd ready_mid sky130_fd_sc_hd__dlygate4sd3_1
xready_delay2 ready_mid vss vss vdd vdd ready_late sky130_fd_sc_hd__dlygate4sd3_1
xready_delay3 ready_late vss vss vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1
xdecision outp vss vss vdd vdd decision sky130_fd_sc_hd__buf_1

* supply common mode
xvcm vcm_in vcm vdd vss sar_vcm_buffer

* estimate top-level wires
cw_top_p top_p vss 20f
cw_top_n top_n vss 20f

* estimate the top plates' leakage
* About 1 pA at 0.6 V from the switches' junctions. It also gives ngspice a
* DC path on the floating plates, where its Newton iterations stall without
* one since the trim's bridge hangs on them.
rleak_top_p top_p vcm 1t
rleak_top_n top_n vcm 1t
cw_vcm vcm vss 100f
cw_vref vref vss 100f

.ends sar_adc
