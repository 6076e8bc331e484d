v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator} -600 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -600 -680 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 -640 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MCKN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l8 lab=clk_b}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l11 lab=vss}
T {Clock inverter pull-down} -240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -420 0 0 {name=l12 lab=clk_b}
C {devices/lab_pin.sym} -320 -450 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} -280 -480 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l15 lab=vdd}
T {Clock inverter, sized to switch the first tail fast} -240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l17 lab=clk_b}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l19 lab=vdd}
T {First tail, small so the pair integrates with gain, 1.5 ns decision at ss_cold} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=M1 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l20 lab=di_p}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l23 lab=tail}
T {LVT input, conducts at 0.6 V and ss_cold.
The n-well is on the tail, not vdd. In reset the released tail
follows a top plate at ground, and the rising tail lifts the
plates before it nears vdd} 160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M2 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l24 lab=di_n}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l27 lab=tail}
T {32 um x 0.5 um per side, half the channel kick of 1 um.
Well on the tail as for M1} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -1050 0 0 {name=XCK1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -1080 0 0 {name=l1000 lab=inp}
C {devices/lab_pin.sym} 100 -1020 0 0 {name=l1001 lab=clk_b}
T {Kick cancel, 2.5 um x 2.5 um MIM, about 14 fF at tt.
clk_b falls as the tail rises and takes back part of the kick.
Sized on the extracted CDAC, where 4 um over-cancelled.
An lvt dummy here pulled a plate at ground below it} 160 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1050 0 0 {name=XCK2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1080 0 0 {name=l1010 lab=inn}
C {devices/lab_pin.sym} 400 -1020 0 0 {name=l1011 lab=clk_b}
T {Kick cancel, as XCK1} 460 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l28 lab=di_p}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l29 lab=clk_b}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l31 lab=vss}
T {Small reset, little charge injection} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l32 lab=di_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 lab=clk_b}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l35 lab=vss}
T {Small reset, little charge injection} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l36 lab=x_p}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l39 lab=vdd}
T {Precharge, half a cycle to reset} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l40 lab=x_n}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l43 lab=vdd}
T {Precharge, half a cycle to reset} 1160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l44 lab=x_p}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l45 lab=x_n}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l47 lab=vdd}
T {Latch pull-up, offset is not sensitive to it} 860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -550 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -520 0 0 {name=l48 lab=x_n}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l49 lab=x_p}
C {devices/lab_pin.sym} 1120 -580 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 -550 0 0 {name=l51 lab=vdd}
T {Latch pull-up} 1160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MLN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l52 lab=x_p}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l53 lab=x_n}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l54 lab=s_p}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l55 lab=vss}
T {Long latch nfet, 0.15 um adds 1.7 mV of offset} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MLN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l56 lab=x_n}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l57 lab=x_p}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l58 lab=s_n}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l59 lab=vss}
T {Long latch nfet} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MIN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l60 lab=s_p}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l61 lab=di_n}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l62 lab=tail2}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l63 lab=vss}
T {Second-stage input, 4 um for offset. With no body effect
the pair gains less, and a 2 um device added 1.6 times
its former share} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MIN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l64 lab=s_n}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l65 lab=di_p}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l66 lab=tail2}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l67 lab=vss}
T {Second-stage input, as MIN1} 1160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -130 0 0 {name=l68 lab=tail2}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l69 lab=clk}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l71 lab=vss}
T {Latch tail, no current until clk rises} 1010 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MOP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l72 lab=outp}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l73 lab=x_p}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l75 lab=vdd}
T {Output driver, OR and register load} 1560 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=MON1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l77 lab=x_p}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l79 lab=vss}
T {Output pull-down} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MOP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l81 lab=x_n}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l83 lab=vdd}
T {Output driver, OR and register load} 1860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -450 0 0 {name=MON2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l84 lab=outn}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l85 lab=x_n}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l87 lab=vss}
T {Output pull-down} 1860 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 200 0 0 {name=CW0 m=1 value=3f}
C {devices/lab_pin.sym} -300 170 0 0 {name=l88 lab=inp}
C {devices/lab_pin.sym} -300 230 0 0 {name=l89 lab=vss}
C {devices/capa.sym} -150 200 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} -150 170 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} -150 230 0 0 {name=l91 lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 0 170 0 0 {name=l92 lab=clk}
C {devices/lab_pin.sym} 0 230 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 150 200 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 150 170 0 0 {name=l94 lab=clk_b}
C {devices/lab_pin.sym} 150 230 0 0 {name=l95 lab=vss}
C {devices/capa.sym} 300 200 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 300 170 0 0 {name=l96 lab=tail}
C {devices/lab_pin.sym} 300 230 0 0 {name=l97 lab=vss}
C {devices/capa.sym} 450 200 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 450 170 0 0 {name=l98 lab=di_p}
C {devices/lab_pin.sym} 450 230 0 0 {name=l99 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 600 170 0 0 {name=l100 lab=di_n}
C {devices/lab_pin.sym} 600 230 0 0 {name=l101 lab=vss}
C {devices/capa.sym} 750 200 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 750 170 0 0 {name=l102 lab=x_p}
C {devices/lab_pin.sym} 750 230 0 0 {name=l103 lab=vss}
C {devices/capa.sym} 900 200 0 0 {name=CW8 m=1 value=2f}
C {devices/lab_pin.sym} 900 170 0 0 {name=l104 lab=x_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l105 lab=vss}
C {devices/capa.sym} 1050 200 0 0 {name=CW9 m=1 value=1f}
C {devices/lab_pin.sym} 1050 170 0 0 {name=l106 lab=s_p}
C {devices/lab_pin.sym} 1050 230 0 0 {name=l107 lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=CW10 m=1 value=1f}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l108 lab=s_n}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l109 lab=vss}
C {devices/capa.sym} 1350 200 0 0 {name=CW11 m=1 value=1f}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l110 lab=tail2}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l111 lab=vss}
C {devices/capa.sym} 1500 200 0 0 {name=CW12 m=1 value=3f}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l112 lab=outp}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l113 lab=vss}
C {devices/capa.sym} 1650 200 0 0 {name=CW13 m=1 value=3f}
C {devices/lab_pin.sym} 1650 170 0 0 {name=l114 lab=outn}
C {devices/lab_pin.sym} 1650 230 0 0 {name=l115 lab=vss}
C {devices/capa.sym} 1800 200 0 0 {name=CW14 m=1 value=40f}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l116 lab=tail}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l117 lab=vss}
T {Pair n-well to substrate} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MXP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l2000 lab=vss}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l2001 lab=x_p}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l2002 lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l2003 lab=vss}
T {Latch node load. It holds x_p against the precharge
pfet's clock feedthrough, which took x_p to 1.90 V at tt} 2260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=MXN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=l2010 lab=vss}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l2011 lab=x_n}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=l2012 lab=vss}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l2013 lab=vss}
T {Latch node load, as MXP} 2560 -360 0 0 0.2 0.2 {}
T {Wire estimates until layout} -300 120 0 0 0.2 0.2 {}
