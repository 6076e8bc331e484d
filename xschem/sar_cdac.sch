v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary CDAC array} -400 -2200 0 0 0.2 0.2 {}
T {Written by xschem/make_sar_cdac.py, do not edit by hand} -400 -2160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -2000 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -1960 0 0 {name=p2 lab=bot8}
C {devices/iopin.sym} -400 -1920 0 0 {name=p3 lab=bot7}
C {devices/iopin.sym} -400 -1880 0 0 {name=p4 lab=bot6}
C {devices/iopin.sym} -400 -1840 0 0 {name=p5 lab=bot5}
C {devices/iopin.sym} -400 -1800 0 0 {name=p6 lab=bot4}
C {devices/iopin.sym} -400 -1760 0 0 {name=p7 lab=bot3}
C {devices/iopin.sym} -400 -1720 0 0 {name=p8 lab=bot2}
C {devices/iopin.sym} -400 -1680 0 0 {name=p9 lab=bot1}
C {devices/iopin.sym} -400 -1640 0 0 {name=p10 lab=bot0}
C {devices/iopin.sym} -400 -1600 0 0 {name=p11 lab=botd}
C {devices/ipin.sym} -400 -1560 0 0 {name=p12 lab=ref_gate8}
C {devices/ipin.sym} -400 -1520 0 0 {name=p13 lab=ref_gate7}
C {devices/ipin.sym} -400 -1480 0 0 {name=p14 lab=ref_gate6}
C {devices/ipin.sym} -400 -1440 0 0 {name=p15 lab=ref_gate5}
C {devices/ipin.sym} -400 -1400 0 0 {name=p16 lab=ref_gate4}
C {devices/ipin.sym} -400 -1360 0 0 {name=p17 lab=ref_gate3}
C {devices/ipin.sym} -400 -1320 0 0 {name=p18 lab=ref_gate2}
C {devices/ipin.sym} -400 -1280 0 0 {name=p19 lab=ref_gate1}
C {devices/ipin.sym} -400 -1240 0 0 {name=p20 lab=ref_gate0}
C {devices/ipin.sym} -400 -1200 0 0 {name=p21 lab=gnd_gate8}
C {devices/ipin.sym} -400 -1160 0 0 {name=p22 lab=gnd_gate7}
C {devices/ipin.sym} -400 -1120 0 0 {name=p23 lab=gnd_gate6}
C {devices/ipin.sym} -400 -1080 0 0 {name=p24 lab=gnd_gate5}
C {devices/ipin.sym} -400 -1040 0 0 {name=p25 lab=gnd_gate4}
C {devices/ipin.sym} -400 -1000 0 0 {name=p26 lab=gnd_gate3}
C {devices/ipin.sym} -400 -960 0 0 {name=p27 lab=gnd_gate2}
C {devices/ipin.sym} -400 -920 0 0 {name=p28 lab=gnd_gate1}
C {devices/ipin.sym} -400 -880 0 0 {name=p29 lab=gnd_gate0}
C {devices/ipin.sym} -400 -840 0 0 {name=p30 lab=vcm_on8}
C {devices/ipin.sym} -400 -800 0 0 {name=p31 lab=vcm_on7}
C {devices/ipin.sym} -400 -760 0 0 {name=p32 lab=vcm_on6}
C {devices/ipin.sym} -400 -720 0 0 {name=p33 lab=vcm_on5}
C {devices/ipin.sym} -400 -680 0 0 {name=p34 lab=vcm_on4}
C {devices/ipin.sym} -400 -640 0 0 {name=p35 lab=vcm_on3}
C {devices/ipin.sym} -400 -600 0 0 {name=p36 lab=vcm_on2}
C {devices/ipin.sym} -400 -560 0 0 {name=p37 lab=vcm_on1}
C {devices/ipin.sym} -400 -520 0 0 {name=p38 lab=vcm_on0}
C {devices/ipin.sym} -400 -480 0 0 {name=p39 lab=vcm_off8}
C {devices/ipin.sym} -400 -440 0 0 {name=p40 lab=vcm_off7}
C {devices/ipin.sym} -400 -400 0 0 {name=p41 lab=vcm_off6}
C {devices/ipin.sym} -400 -360 0 0 {name=p42 lab=vcm_off5}
C {devices/ipin.sym} -400 -320 0 0 {name=p43 lab=vcm_off4}
C {devices/ipin.sym} -400 -280 0 0 {name=p44 lab=vcm_off3}
C {devices/ipin.sym} -400 -240 0 0 {name=p45 lab=vcm_off2}
C {devices/ipin.sym} -400 -200 0 0 {name=p46 lab=vcm_off1}
C {devices/ipin.sym} -400 -160 0 0 {name=p47 lab=vcm_off0}
C {devices/ipin.sym} -400 -120 0 0 {name=p48 lab=hold}
C {devices/ipin.sym} -400 -80 0 0 {name=p49 lab=hold_b}
C {devices/ipin.sym} -400 -40 0 0 {name=p50 lab=sample_top}
C {devices/ipin.sym} -400 0 0 0 {name=p51 lab=sample_top_b}
C {devices/iopin.sym} -400 40 0 0 {name=p52 lab=vref}
C {devices/iopin.sym} -400 80 0 0 {name=p53 lab=vcm}
C {devices/iopin.sym} -400 120 0 0 {name=p54 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=XC8[255:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l56 lab=top}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l57 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=XC7[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l58 lab=top}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l59 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1000 0 0 {name=XC6[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 0 {name=l60 lab=top}
C {devices/lab_pin.sym} 400 -970 0 0 {name=l61 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1000 0 0 {name=XC5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l62 lab=top}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l63 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1000 0 0 {name=XC4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l64 lab=top}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l65 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1000 0 0 {name=XC3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l66 lab=top}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l67 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1000 0 0 {name=XC2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l68 lab=top}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l69 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1000 0 0 {name=XC1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l70 lab=top}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l71 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1000 0 0 {name=XC0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l72 lab=top}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l73 lab=bot0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1000 0 0 {name=XCd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1030 0 0 {name=l74 lab=top}
C {devices/lab_pin.sym} 1800 -970 0 0 {name=l75 lab=botd}
T {2 um units, matching sets the size} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MR8 L=0.15 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l76 lab=vref}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l77 lab=ref_gate8}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l78 lab=bot8}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l79 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MG8 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l80 lab=bot8}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l81 lab=gnd_gate8}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MVN8 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l84 lab=bot8}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l85 lab=vcm_on8}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l86 lab=vcm}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MVP8 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l88 lab=vcm}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l89 lab=vcm_off8}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l90 lab=bot8}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MR7 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l92 lab=vref}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l93 lab=ref_gate7}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l94 lab=bot7}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l95 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MG7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l96 lab=bot7}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l97 lab=gnd_gate7}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MVN7 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l100 lab=bot7}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l101 lab=vcm_on7}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l102 lab=vcm}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MVP7 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l104 lab=vcm}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l105 lab=vcm_off7}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l106 lab=bot7}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MR6 L=0.15 W=5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l108 lab=vref}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l109 lab=ref_gate6}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l110 lab=bot6}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l111 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=MG6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l112 lab=bot6}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l113 lab=gnd_gate6}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MVN6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l116 lab=bot6}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l117 lab=vcm_on6}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l118 lab=vcm}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MVP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l120 lab=vcm}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l121 lab=vcm_off6}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l122 lab=bot6}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MR5 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l124 lab=vref}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l125 lab=ref_gate5}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l126 lab=bot5}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l127 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 900 -550 0 0 {name=MG5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l128 lab=bot5}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l129 lab=gnd_gate5}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MVN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l132 lab=bot5}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l133 lab=vcm_on5}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l134 lab=vcm}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MVP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l136 lab=vcm}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l137 lab=vcm_off5}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l138 lab=bot5}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MR4 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l140 lab=vref}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l141 lab=ref_gate4}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l142 lab=bot4}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l143 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=MG4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l144 lab=bot4}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l145 lab=gnd_gate4}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MVN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l148 lab=bot4}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l149 lab=vcm_on4}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l150 lab=vcm}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MVP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l152 lab=vcm}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l153 lab=vcm_off4}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l154 lab=bot4}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MR3 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l156 lab=vref}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l157 lab=ref_gate3}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l158 lab=bot3}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l159 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l160 lab=bot3}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l161 lab=gnd_gate3}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MVN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l164 lab=bot3}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l165 lab=vcm_on3}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l166 lab=vcm}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MVP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l168 lab=vcm}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l169 lab=vcm_off3}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l170 lab=bot3}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MR2 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l172 lab=vref}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l173 lab=ref_gate2}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l174 lab=bot2}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l175 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -550 0 0 {name=MG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l176 lab=bot2}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l177 lab=gnd_gate2}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MVN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l180 lab=bot2}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l181 lab=vcm_on2}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l182 lab=vcm}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MVP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l184 lab=vcm}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l185 lab=vcm_off2}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l186 lab=bot2}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l187 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MR1 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l188 lab=vref}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l189 lab=ref_gate1}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l190 lab=bot1}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l191 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -550 0 0 {name=MG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=l192 lab=bot1}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l193 lab=gnd_gate1}
C {devices/lab_pin.sym} 2120 -520 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2120 -550 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MVN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l196 lab=bot1}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l197 lab=vcm_on1}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l198 lab=vcm}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MVP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l200 lab=vcm}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l201 lab=vcm_off1}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l202 lab=bot1}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MR0 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l204 lab=vref}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l205 lab=ref_gate0}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l206 lab=bot0}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l207 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -550 0 0 {name=MG0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l208 lab=bot0}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l209 lab=gnd_gate0}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MVN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l212 lab=bot0}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l213 lab=vcm_on0}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l214 lab=vcm}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MVP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l216 lab=vcm}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l217 lab=vcm_off0}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l218 lab=bot0}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l219 lab=vdd}
T {VREF pfet: a quarter over its settling size, so a plate at VREF moves like one at ground under the comparator kick. Ground nfet: full vdd of gate drive, a fifth of the pfet width. VCM gate: nfet alone conducts at ss_cold, sized there, and no narrower than 1 um, because a minimum device with its source at VCM sits near threshold and in some mismatch samples took tens of ns to return a kicked plate} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l220 lab=botd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l221 lab=hold}
C {devices/lab_pin.sym} 220 130 0 0 {name=l222 lab=vcm}
C {devices/lab_pin.sym} 220 100 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l224 lab=vcm}
C {devices/lab_pin.sym} 380 100 0 0 {name=l225 lab=hold_b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l226 lab=botd}
C {devices/lab_pin.sym} 420 100 0 0 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MTN L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l228 lab=top}
C {devices/lab_pin.sym} 780 100 0 0 {name=l229 lab=sample_top}
C {devices/lab_pin.sym} 820 130 0 0 {name=l230 lab=vcm}
C {devices/lab_pin.sym} 820 100 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MTP L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l232 lab=vcm}
C {devices/lab_pin.sym} 980 100 0 0 {name=l233 lab=sample_top_b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l234 lab=top}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l235 lab=vdd}
T {Top switch: wide for 2 ns at ss_cold, where the pfet is off; its charge injection is common mode} 800 20 0 0 0.2 0.2 {}
