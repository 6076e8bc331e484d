model block run: sampler tracking

.include setup.spice

* solve with KLU
.option klu

* feed the supplies
Vmain main_source 0 {vdd}
Rmain main_source vdd 0.5
Vreference reference_source 0 {vref}
Rreference reference_source vref 10
Vcommon common_source 0 {vcm}
Rcommon common_source vcm 10

* drive the spectrum record's tone, half on each input
* model_bench.py writes the amplitude and frequency from the record's own constants.
.param amplitude=@AMPLITUDE@ frequency=@FREQUENCY@
Vinput_p input_p 0 sin({vcm} {amplitude} {frequency})
Rinput_p input_p vin_p 100
Vinput_n input_n 0 sin({vcm} {-amplitude} {frequency})
Rinput_n input_n vin_n 100

* close the switches, then boost them one clock period later
Vsample sample_source 0 pwl(0 0 10n 0 10.5n {vdd})
Rsample sample_source sample_in 50
Xsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__clkbuf_4
Vboost boost_source 0 pwl(0 0 41.25n 0 41.75n {vdd})
Rboost boost_source boost_in 50
Xboost boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__clkbuf_4

* track on both arrays with their top plates at VCM
Xboot_p vin_p sample boost bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd vdd 0 sar_bootstrap
Xboot_n vin_n sample boost bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vdd 0 sar_bootstrap
Xcdac_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdd 0 vref vcm vdd 0 sar_cdac
Xcdac_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdd 0 vref vcm vdd 0 sar_cdac

.save v(vin_p) v(vin_n) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpd)
+ v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bnd)

.end
