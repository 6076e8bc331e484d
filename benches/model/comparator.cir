model block run: comparator offset and delay

.include setup.spice

* solve with KLU
.option klu

* feed the supplies
Vcomparator comparator_source 0 {vdd}
Rcomparator comparator_source vdd_comparator 0.5
Vmain main_source 0 {vdd}
Rmain main_source vdd 0.5
Vreference reference_source 0 {vref}
Rreference reference_source vref 10

* set the two top-plate levels
* The top plates sample vcm plus and minus half of level, then float.
.param level=0
Vlevel_n level_n_source 0 {vcm+level/2}
Rlevel_n level_n_source vcm_n 50
Vlevel_p level_p_source 0 {vcm-level/2}
Rlevel_p level_p_source vcm_p 50

Vsample sample_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Rsample sample_source sample_in 50
Xsample sample_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
Xsample_b sample_top 0 0 vdd vdd sample_top_b sky130_fd_sc_hd__inv_1
Xpark_a sample_top 0 0 vdd vdd park_mid sky130_fd_sc_hd__dlygate4sd3_1
Xpark_b park_mid 0 0 vdd vdd park sky130_fd_sc_hd__dlygate4sd3_1

* load the inputs with both arrays, array N on inp and array P on inn
* The arrays hold their plates at VCM with static gates, because the
* break-before-make gates have nothing to do here and cost most of the run.
Xcdac_n inp bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_n vdd 0 sar_cdac
Xcdac_p inn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm_p vdd 0 sar_cdac
Cwire_p inn 0 20f
Cwire_n inp 0 20f
Rleak_p inn vcm_p 1t
Rleak_n inp vcm_n 1t

* trim at its middle code, moving at the hold
Xtrim inn inp vdd 0 0 0 0 0 sample_top park vref vcm_trim vdd 0 sar_offset_trim
Vcommon vcm_trim 0 {vcm}

* clock one decision
* The clock comes 16 ns after the hold, the half clock period of a search,
* so the offset trim has settled.
Vclock clock_source 0 pwl(0 0 26n 0 26.5n {vdd})
Rclock clock_source clock_in 50
Xclock clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2

Xdut inp inn clock outp outn vdd_comparator 0 sar_comparator

* load the outputs with the decision buffer and the ready path
Xdecision outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_1
Xor outp outn 0 0 vdd vdd either sky130_fd_sc_hd__or2_1
Xdelay_a either 0 0 vdd vdd either_late sky130_fd_sc_hd__dlygate4sd3_1
Xdelay_b either_late 0 0 vdd vdd either_later sky130_fd_sc_hd__dlygate4sd3_1
Xdelay_c either_later 0 0 vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1

.save v(clock) v(outp) v(outn) v(ready) v(xdut.di_p) v(xdut.di_n)

.end
