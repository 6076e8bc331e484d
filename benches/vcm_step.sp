VCM buffer settling after the switching steps

.include ../build/xschem/sar_vcm_buffer.spice
.include ../spice/sar_dac.spice

* feed supplies and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vreference vref_source 0 {vref}
Rreference vref_source vref 10
Vcommon vcm_source 0 {vcm}
Rcommon vcm_source vcm_in 50
Vinput_p inp_source 0 {vref}
Rinput_p inp_source inp 100
Vinput_n inn_source 0 0
Rinput_n inn_source inn 100

* buffer the control edges
Vsample sample_source 0 PWL(0 {vdd} 10.5n {vdd} 11n 0)
Rsample sample_source sample_in 50
Xsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__clkbuf_4
Vsample_b sample_b_source 0 PWL(0 0 10.5n 0 11n {vdd})
Rsample_b sample_b_source sample_b_in 50
Xsample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__clkbuf_4
Vtop top_source 0 PWL(0 {vdd} 10n {vdd} 10.5n 0)
Rtop top_source top_in 50
Xtop top_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__clkbuf_4
Vhold hold_source 0 PWL(0 0 11.5n 0 12n {vdd})
Rhold hold_source hold_in 50
Xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__clkbuf_4
Vref8 ref8_source 0 PWL(0 0 95n 0 95.5n {vdd})
Rref8 ref8_source ref8_in 50
Xref8 ref8_in 0 0 vdd vdd refp8 sky130_fd_sc_hd__clkbuf_4
Vgnd8 gnd8_source 0 PWL(0 0 175n 0 175.5n {vdd})
Rgnd8 gnd8_source gnd8_in 50
Xgnd8 gnd8_in 0 0 vdd vdd gndn8 sky130_fd_sc_hd__clkbuf_4
Vidle idle_source 0 0
Ridle idle_source idle_in 50
Xidle idle_in 0 0 vdd vdd idle sky130_fd_sc_hd__clkbuf_4

* switch the input onto each plate
.subckt input_switch in out sample sample_b vdd vss wn=0.42 wp=0.84
XN in sample out vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
XP in sample_b out vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends
XSP8 inp botp8 sample sample_b vdd 0 input_switch wn=8 wp=16
XSP7 inp botp7 sample sample_b vdd 0 input_switch wn=4 wp=8
XSP6 inp botp6 sample sample_b vdd 0 input_switch wn=2 wp=4
XSP5 inp botp5 sample sample_b vdd 0 input_switch wn=1 wp=2
XSP4 inp botp4 sample sample_b vdd 0 input_switch wn=0.5 wp=1
XSP3 inp botp3 sample sample_b vdd 0 input_switch
XSP2 inp botp2 sample sample_b vdd 0 input_switch
XSP1 inp botp1 sample sample_b vdd 0 input_switch
XSP0 inp botp0 sample sample_b vdd 0 input_switch
XSPD inp botpd sample sample_b vdd 0 input_switch
XSN8 inn botn8 sample sample_b vdd 0 input_switch wn=8 wp=16
XSN7 inn botn7 sample sample_b vdd 0 input_switch wn=4 wp=8
XSN6 inn botn6 sample sample_b vdd 0 input_switch wn=2 wp=4
XSN5 inn botn5 sample sample_b vdd 0 input_switch wn=1 wp=2
XSN4 inn botn4 sample sample_b vdd 0 input_switch wn=0.5 wp=1
XSN3 inn botn3 sample sample_b vdd 0 input_switch
XSN2 inn botn2 sample sample_b vdd 0 input_switch
XSN1 inn botn1 sample sample_b vdd 0 input_switch
XSN0 inn botn0 sample sample_b vdd 0 input_switch
XSND inn botnd sample sample_b vdd 0 input_switch

* load vcm with both arrays
XCDAC_P topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd refp8 idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle hold sample_top vref vcm vdd 0 sar_dac
XCDAC_N topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd idle idle idle idle idle idle idle idle idle
+ gndn8 idle idle idle idle idle idle idle idle hold sample_top vref vcm vdd 0 sar_dac

* place the buffer
Xbuffer vcm_in vcm vdd 0 sar_vcm_buffer

.save v(vcm) v(vcm_in) v(xbuffer.x) v(vdd_source) v(vref_source)

* solve with KLU
.option klu

.control
* find the operating point
op
let m1_margin = v(xbuffer.x) - v(vcm) - @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let level = v(vdd_source)
let vcm_level = v(vcm)
let x_level = v(xbuffer.x)
let reference_level = v(vref_source)
set supply = "$&level"
set reference = "$&reference_level"
set vcm_op = "$&vcm_level"
set x_op = "$&x_level"
echo "operating point done"
echo "m1_margin_v = $&m1_margin"

* Read each case 25 ns after its source edge, a little less than 25 ns after the plate moves.
* The error is taken against both the level just before the edge and the level 50 ns or more
* later, whichever is farther, because the compensation doublet leaves a slow tail of about 0.1 mV.

* hold at +FS, then move capacitor 8 of array P to VREF and of array N to ground
tran 1n 250n
meas tran before_hold_pos find v(vcm) at=10n
meas tran step_hold_pos find v(vcm) at=36.75n
meas tran after_hold_pos find v(vcm) at=90n
meas tran before_p find v(vcm) at=95n
meas tran step_p find v(vcm) at=120.25n
meas tran after_p find v(vcm) at=170n
meas tran before_n find v(vcm) at=175n
meas tran step_n find v(vcm) at=200.25n
meas tran after_n find v(vcm) at=250n
let error_hold_pos_mv = 1000*max(abs(step_hold_pos - before_hold_pos), abs(step_hold_pos - after_hold_pos))
let error_p_mv = 1000*max(abs(step_p - before_p), abs(step_p - after_p))
let error_n_mv = 1000*max(abs(step_n - before_n), abs(step_n - after_n))
set error_hold_pos = "$&error_hold_pos_mv"
set error_p = "$&error_p_mv"
set error_n = "$&error_n_mv"
echo "transient at +FS done"

* hold at -FS from its own operating point
alter @vinput_p[dc] = 0
alter @vinput_n[dc] = $reference
tran 1n 90n
meas tran before_hold_neg find v(vcm) at=10n
meas tran step_hold_neg find v(vcm) at=36.75n
meas tran after_hold_neg find v(vcm) at=90n
echo "transient at -FS done"

* take the worst of the four
let error_hold_pos_mv = $error_hold_pos
let error_p_mv = $error_p
let error_n_mv = $error_n
let error_hold_neg_mv = 1000*max(abs(step_hold_neg - before_hold_neg), abs(step_hold_neg - after_hold_neg))
let error_mv = error_hold_pos_mv
if error_hold_neg_mv > error_mv
  let error_mv = error_hold_neg_mv
end
if error_p_mv > error_mv
  let error_mv = error_p_mv
end
if error_n_mv > error_mv
  let error_mv = error_n_mv
end

echo "error_hold_pos_mv = $&error_hold_pos_mv"
echo "error_hold_neg_mv = $&error_hold_neg_mv"
echo "error_p_mv = $&error_p_mv"
echo "error_n_mv = $&error_n_mv"
echo "error_mv = $&error_mv"

* start from the converter rig's 20 ns vdd ramp with every node at zero
alter @vsupply[pwl] = [ 0 0 20n $supply ]
tran 1n 3u uic
let band = abs(v(vcm) - $vcm_op) - 1.17m
meas tran startup_time when band=0 cross=last
meas tran startup_vcm find v(vcm) at=3u
meas tran startup_x find v(xbuffer.x) at=3u
let startup_ns = 1e9*startup_time
let startup_error_mv = 1000*abs(startup_vcm - $vcm_op)
let startup_x_error_mv = 1000*abs(startup_x - $x_op)
echo "start-up transient done"
echo "startup_ns = $&startup_ns"
echo "startup_error_mv = $&startup_error_mv"
echo "startup_x_error_mv = $&startup_x_error_mv"

* stop before batch mode runs the deck again
quit
.endc

.end
