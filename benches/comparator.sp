* Comparator decision bench
.include ../build/xschem/sar_comparator.spice
.include ../spice/sar_dac.spice

* Feed the supplies
vcomparator comparator_source 0 {vdd}
rcomparator comparator_source vdd_comparator 0.5
vmain main_source 0 {vdd}
rmain main_source vdd 0.5
vref vref_source 0 {vref}
rref vref_source vref 10

* Step the input from -1.2 mV to +1.2 mV and back
* Each array gets its own VCM level, so its top plate keeps half the input when sample_top falls.
.param vstep=1.2m
vlevel_n level_n_source 0 pwl(0 '{vcm}-vstep/2' 45n '{vcm}-vstep/2' 46n '{vcm}+vstep/2' 95n '{vcm}+vstep/2'
+ 96n '{vcm}-vstep/2')
rlevel_n level_n_source vcm_n 50
vlevel_p level_p_source 0 pwl(0 '{vcm}+vstep/2' 45n '{vcm}+vstep/2' 46n '{vcm}-vstep/2' 95n '{vcm}-vstep/2'
+ 96n '{vcm}+vstep/2')
rlevel_p level_p_source vcm_p 50

* Sample the top plates, then float them for each measured decision
* Each hold starts 16 ns before its clock edge, the half clock period of a
* search, so the offset trim has settled when the comparator decides.
vsample sample_source 0 pwl(0 {vdd} 9n {vdd} 9.5n 0 42n 0 42.5n {vdd} 59n {vdd} 59.5n 0
+ 92n 0 92.5n {vdd} 109n {vdd} 109.5n 0)
rsample sample_source sample_in 50
xsample sample_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2

* Load the inputs with both arrays, array N on inp and array P on inn
xcdac_n inp bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd sample_top vref vcm_n vdd 0 sar_dac
xcdac_p inn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd sample_top vref vcm_p vdd 0 sar_dac

* Load them with the offset trim at its middle code, moving at each hold
vcommon vcm_trim 0 {vcm}
xpark_a sample_top 0 0 vdd vdd park_mid sky130_fd_sc_hd__dlygate4sd3_1
xpark_b park_mid 0 0 vdd vdd park sky130_fd_sc_hd__dlygate4sd3_1
xtrim inn inp vdd 0 0 0 0 0 sample_top park vref vcm_trim vdd 0 sar_offset_trim
rleak_p inn vcm_p 1t
rleak_n inp vcm_n 1t

* Clock the comparator, a warm-up pulse and then one pulse per measured decision
vclk clk_source 0 pwl(0 0 3n 0 3.5n {vdd} 13n {vdd} 13.5n 0 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0
+ 75n 0 75.5n {vdd} 85n {vdd} 85.5n 0 125n 0 125.5n {vdd} 135n {vdd} 135.5n 0)
rclk clk_source clk_in 50
xclk clk_in 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__clkbuf_4

xdut inp inn clk_cmp outp outn vdd_comparator 0 sar_comparator

* Load the outputs with the bridge and the ready path
cbridge_p outp 0 3f
cbridge_n outn 0 3f
xor outp outn 0 0 vdd vdd either sky130_fd_sc_hd__or2_1
* Use the top level's three delay cells, which keep outp ahead of ready by the
* register's setup plus the capture mux of the routed logic.
xdelay_a either 0 0 vdd vdd either_late sky130_fd_sc_hd__dlygate4sd3_1
xdelay_b either_late 0 0 vdd vdd either_later sky130_fd_sc_hd__dlygate4sd3_1
xdelay_c either_later 0 0 vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1
xbit ready outp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.save v(clk_cmp) v(outp) v(outn) v(ready) v(q) i(vcomparator)
.tran 0.1n 140n

* Time the decisions, negative, positive, negative
.meas tran t_clk_a when v(clk_cmp)='vdd/2' rise=2
.meas tran t_out_a when v(outn)='vdd/2' rise=1 td=24n
.meas tran t_clk_b when v(clk_cmp)='vdd/2' rise=3
.meas tran t_out_b when v(outp)='vdd/2' rise=1 td=74n
.meas tran t_ready_b when v(ready)='vdd/2' rise=1 td=74n
.meas tran t_clk_c when v(clk_cmp)='vdd/2' rise=4
.meas tran t_out_c when v(outn)='vdd/2' rise=1 td=124n
.meas tran decision_negative_ns param='max(t_out_a-t_clk_a, t_out_c-t_clk_c)*1e9'
.meas tran decision_positive_ns param='(t_out_b-t_clk_b)*1e9'
.meas tran decision_ns param='max(decision_negative_ns, decision_positive_ns)'
.meas tran ready_lead_ns param='(t_ready_b-t_out_b)*1e9'

* Check the register after each decision
.meas tran q_a find v(q) at=72n
.meas tran q_b find v(q) at=90n
.meas tran q_c find v(q) at=139n
.meas tran captured_ok param='(q_a < vdd/2) * (q_b > vdd/2) * (q_c < vdd/2)'

* Integrate the supply charge over one bit cycle
.meas tran charge integ i(vcomparator) from=74n to=105.25n
.meas tran energy_pj param='-charge*vdd*1e12'
.meas tran comparator_uw param='energy_pj*1e-12*20e6*1e6'

.end
