model block run: offset trim step

.include setup.spice

* solve with KLU
.option klu

* feed the supplies
Vmain main_source 0 {vdd}
Rmain main_source vdd 0.5
Vreference reference_source 0 {vref}
Rreference reference_source vref 10
Vcommon common_source 0 {vcm}
Rcommon common_source vcm 50

* set the code
.param code=0
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* hold at 10 ns
Vsample sample_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Rsample sample_source sample_in 50
Xsample sample_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
Xsample_b sample_top 0 0 vdd vdd sample_top_b sky130_fd_sc_hd__inv_1
Xpark_a sample_top 0 0 vdd vdd park_mid sky130_fd_sc_hd__dlygate4sd3_1
Xpark_b park_mid 0 0 vdd vdd park sky130_fd_sc_hd__dlygate4sd3_1

* load the top plates with both arrays, the comparator and the wires
Xcdac_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm vdd 0 sar_cdac
Xcdac_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ vdd 0 sample_top sample_top_b vref vcm vdd 0 sar_cdac
Cwire_p top_p 0 20f
Cwire_n top_n 0 20f
Rleak_p top_p vcm 1t
Rleak_n top_n vcm 1t
Vclock clock 0 0
Xcomparator top_n top_p clock outp outn vdd 0 sar_comparator

Xtrim top_p top_n code5 code4 code3 code2 code1 code0 sample_top park vref vcm vdd 0 sar_offset_trim

.save v(top_p) v(top_n)

.end
