VCM buffer loop gain at node X

.include ../build/xschem/sar_vcm_buffer.spice
.include ../spice/sar_dac.spice

* feed supplies and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vreference vref_source 0 {vref}
Rreference vref_source vref 10
Vcommon vcm_source 0 {vcm}
Rcommon vcm_source vcm_in 50
Vinput_p inp_source 0 {vcm}
Rinput_p inp_source inp 100
Vinput_n inn_source 0 {vcm}
Rinput_n inn_source inn 100

* buffer the control levels, track first
Vsample sample_source 0 {vdd}
Rsample sample_source sample_in 50
Xsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__clkbuf_4
Vsample_b sample_b_source 0 0
Rsample_b sample_b_source sample_b_in 50
Xsample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__clkbuf_4
Vtop top_source 0 {vdd}
Rtop top_source top_in 50
Xtop top_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__clkbuf_4
Vhold hold_source 0 0
Rhold hold_source hold_in 50
Xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__clkbuf_4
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
XCDAC_P topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle hold sample_top vref vcm vdd 0 sar_dac
XCDAC_N topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle hold sample_top vref vcm vdd 0 sar_dac

* place the buffer
Xbuffer vcm_in vcm vdd 0 sar_vcm_buffer

* Copy M1 here so that its drain can be cut from node X. M1 in the cell is scaled to nothing
* in .control, so this copy must keep the schematic's M1 size, and .control checks that it does.
XM1 follower_drain xbuffer.follower_gate vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* inject at node X
Vinject xbuffer.x follower_drain DC 0 AC 1
Iinject 0 xbuffer.x DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* check the copy and move M1 out
let same_width = @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[w] - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[w]
let same_length = @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[l] - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[l]
let same_fingers = @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[nf] - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[nf]
let copy_error = abs(same_width) + abs(same_length) + abs(same_fingers)
alter @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-12

let margin = vector(2)
let mode = 0
while mode < 2

  * switch to conversion after the track run
  if mode = 1
    let level = v(vdd_source)
    alter @vsample[dc] = 0
    alter @vtop[dc] = 0
    alter @vsample_b[dc] = $&level
    alter @vhold[dc] = $&level
  end

  * find the operating point
  alter vinject acmag = 1
  alter iinject acmag = 0
  op
  let margin[mode] = v(follower_drain) - v(vcm) - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

  * inject a voltage
  ac dec 40 1k 10g
  let voltage_ratio = v(follower_drain)/v(xbuffer.x)
  set voltage_plot = $curplot

  * inject a current
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 10g

  * write both for the loop-gain measurement
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let injected = i(vinject)
  if copy_error > 1e-9
    echo "Error: the follower copy in this bench differs from M1 in the schematic"
  else
    if mode = 0
      wrdata loop_track.txt voltage_ratio injected
    else
      wrdata loop_conversion.txt voltage_ratio injected
    end
  end
  echo "mode $&mode done"

  let mode = mode + 1
end

* report M1's margin, the worse mode
let m1_margin = margin[0]
if margin[1] < margin[0]
  let m1_margin = margin[1]
end
if copy_error < 1e-9
  echo "m1_margin_v = $&m1_margin"
end

* stop before batch mode runs the deck again
quit
.endc

.end
