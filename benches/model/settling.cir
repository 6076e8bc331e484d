model block run: capacitor settling

.include setup.spice

* solve with KLU
.option klu

* feed the supplies through their source impedances
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 0.5
Vreference reference_source 0 {vref}
Rreference reference_source vref 10
Vcommon common_source 0 {vcm}
Rcommon common_source vcm_in 50

Xvcm vcm_in vcm vdd 0 sar_vcm_buffer

* float the top plates after the hold
Vtop top_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Rtop top_source top_in 50
Xtop top_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
Vhold hold 0 {vdd}

* switch capacitor 8 down to 0, one per clock period, in opposite directions on the two arrays
* Capacitor k moves at 20 ns + (8 - k) x 31.25 ns, array P to VREF for even k and to ground for odd k.
.param edge=0.5n
Vp8 p8 0 pwl(0 0 20n 0 {20n+edge} {vdd})
Vp7 p7 0 pwl(0 0 51.25n 0 {51.25n+edge} {vdd})
Vp6 p6 0 pwl(0 0 82.5n 0 {82.5n+edge} {vdd})
Vp5 p5 0 pwl(0 0 113.75n 0 {113.75n+edge} {vdd})
Vp4 p4 0 pwl(0 0 145n 0 {145n+edge} {vdd})
Vp3 p3 0 pwl(0 0 176.25n 0 {176.25n+edge} {vdd})
Vp2 p2 0 pwl(0 0 207.5n 0 {207.5n+edge} {vdd})
Vp1 p1 0 pwl(0 0 238.75n 0 {238.75n+edge} {vdd})
Vp0 p0 0 pwl(0 0 270n 0 {270n+edge} {vdd})
Xp8 p8 0 0 vdd vdd move8 sky130_fd_sc_hd__buf_2
Xp7 p7 0 0 vdd vdd move7 sky130_fd_sc_hd__buf_2
Xp6 p6 0 0 vdd vdd move6 sky130_fd_sc_hd__buf_2
Xp5 p5 0 0 vdd vdd move5 sky130_fd_sc_hd__buf_2
Xp4 p4 0 0 vdd vdd move4 sky130_fd_sc_hd__buf_2
Xp3 p3 0 0 vdd vdd move3 sky130_fd_sc_hd__buf_2
Xp2 p2 0 0 vdd vdd move2 sky130_fd_sc_hd__buf_2
Xp1 p1 0 0 vdd vdd move1 sky130_fd_sc_hd__buf_2
Xp0 p0 0 0 vdd vdd move0 sky130_fd_sc_hd__buf_2

Xcdac_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ move8 0 move6 0 move4 0 move2 0 move0
+ 0 move7 0 move5 0 move3 0 move1 0
+ hold sample_top vref vcm vdd 0 sar_dac
Xcdac_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ 0 move7 0 move5 0 move3 0 move1 0
+ move8 0 move6 0 move4 0 move2 0 move0
+ hold sample_top vref vcm vdd 0 sar_dac
Cwire_p top_p 0 20f
Cwire_n top_n 0 20f
Rleak_p top_p vcm 1t
Rleak_n top_n vcm 1t
Xtrim top_p top_n vdd 0 0 0 0 0 0 0 vref vcm vdd 0 sar_offset_trim

.save v(top_p) v(top_n)

.end
