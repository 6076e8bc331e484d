v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {devices/ipin.sym} -400 -1560 0 0 {name=p12 lab=ref8}
C {devices/ipin.sym} -400 -1520 0 0 {name=p13 lab=ref7}
C {devices/ipin.sym} -400 -1480 0 0 {name=p14 lab=ref6}
C {devices/ipin.sym} -400 -1440 0 0 {name=p15 lab=ref5}
C {devices/ipin.sym} -400 -1400 0 0 {name=p16 lab=ref4}
C {devices/ipin.sym} -400 -1360 0 0 {name=p17 lab=ref3}
C {devices/ipin.sym} -400 -1320 0 0 {name=p18 lab=ref2}
C {devices/ipin.sym} -400 -1280 0 0 {name=p19 lab=ref1}
C {devices/ipin.sym} -400 -1240 0 0 {name=p20 lab=ref0}
C {devices/ipin.sym} -400 -1200 0 0 {name=p21 lab=gnd8}
C {devices/ipin.sym} -400 -1160 0 0 {name=p22 lab=gnd7}
C {devices/ipin.sym} -400 -1120 0 0 {name=p23 lab=gnd6}
C {devices/ipin.sym} -400 -1080 0 0 {name=p24 lab=gnd5}
C {devices/ipin.sym} -400 -1040 0 0 {name=p25 lab=gnd4}
C {devices/ipin.sym} -400 -1000 0 0 {name=p26 lab=gnd3}
C {devices/ipin.sym} -400 -960 0 0 {name=p27 lab=gnd2}
C {devices/ipin.sym} -400 -920 0 0 {name=p28 lab=gnd1}
C {devices/ipin.sym} -400 -880 0 0 {name=p29 lab=gnd0}
C {devices/ipin.sym} -400 -840 0 0 {name=p30 lab=hold}
C {devices/ipin.sym} -400 -800 0 0 {name=p31 lab=sample_top}
C {devices/iopin.sym} -400 -760 0 0 {name=p32 lab=vref}
C {devices/iopin.sym} -400 -720 0 0 {name=p33 lab=vcm}
C {devices/iopin.sym} -400 -680 0 0 {name=p34 lab=vdd}
C {devices/iopin.sym} -400 -640 0 0 {name=p35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=XC8[255:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l36 lab=top}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l37 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=XC7[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l38 lab=top}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l39 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1000 0 0 {name=XC6[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 0 {name=l40 lab=top}
C {devices/lab_pin.sym} 400 -970 0 0 {name=l41 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1000 0 0 {name=XC5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l42 lab=top}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l43 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1000 0 0 {name=XC4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l44 lab=top}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l45 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1000 0 0 {name=XC3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l46 lab=top}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l47 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1000 0 0 {name=XC2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l48 lab=top}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l49 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1000 0 0 {name=XC1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l50 lab=top}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l51 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1000 0 0 {name=XC0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l52 lab=top}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l53 lab=bot0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1000 0 0 {name=XCd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1030 0 0 {name=l54 lab=top}
C {devices/lab_pin.sym} 1800 -970 0 0 {name=l55 lab=botd}
T {2 um units, matching sets the size} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MR8 L=0.15 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l56 lab=vref}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l57 lab=ref_gate8}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l58 lab=bot8}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l59 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MG8 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l60 lab=bot8}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l61 lab=gnd_gate8}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MVN8 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l64 lab=bot8}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l65 lab=vcm_on8}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MVP8 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l68 lab=vcm}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l69 lab=vcm_off8}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l70 lab=bot8}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MR7 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l72 lab=vref}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l73 lab=ref_gate7}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l74 lab=bot7}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l75 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MG7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l76 lab=bot7}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l77 lab=gnd_gate7}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MVN7 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l80 lab=bot7}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l81 lab=vcm_on7}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MVP7 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l84 lab=vcm}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l85 lab=vcm_off7}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l86 lab=bot7}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MR6 L=0.15 W=5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l88 lab=vref}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l89 lab=ref_gate6}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l90 lab=bot6}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l91 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=MG6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l92 lab=bot6}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l93 lab=gnd_gate6}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MVN6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l96 lab=bot6}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l97 lab=vcm_on6}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MVP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l101 lab=vcm_off6}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l102 lab=bot6}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MR5 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l104 lab=vref}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l105 lab=ref_gate5}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l106 lab=bot5}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l107 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 900 -550 0 0 {name=MG5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l108 lab=bot5}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l109 lab=gnd_gate5}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MVN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l112 lab=bot5}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l113 lab=vcm_on5}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l114 lab=vcm}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MVP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l116 lab=vcm}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l117 lab=vcm_off5}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l118 lab=bot5}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MR4 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l120 lab=vref}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l121 lab=ref_gate4}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l122 lab=bot4}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l123 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=MG4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l124 lab=bot4}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l125 lab=gnd_gate4}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MVN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l128 lab=bot4}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l129 lab=vcm_on4}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l130 lab=vcm}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MVP4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l132 lab=vcm}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l133 lab=vcm_off4}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l134 lab=bot4}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MR3 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l136 lab=vref}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l137 lab=ref_gate3}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l138 lab=bot3}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l139 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l140 lab=bot3}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l141 lab=gnd_gate3}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l144 lab=bot3}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l145 lab=vcm_on3}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l146 lab=vcm}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MVP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l148 lab=vcm}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l149 lab=vcm_off3}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l150 lab=bot3}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MR2 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l152 lab=vref}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l153 lab=ref_gate2}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l154 lab=bot2}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l155 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -550 0 0 {name=MG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l156 lab=bot2}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l157 lab=gnd_gate2}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l160 lab=bot2}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l161 lab=vcm_on2}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l162 lab=vcm}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MVP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l164 lab=vcm}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l165 lab=vcm_off2}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l166 lab=bot2}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l167 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MR1 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l168 lab=vref}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l169 lab=ref_gate1}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l170 lab=bot1}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l171 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -550 0 0 {name=MG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=l172 lab=bot1}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l173 lab=gnd_gate1}
C {devices/lab_pin.sym} 2120 -520 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2120 -550 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l176 lab=bot1}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l177 lab=vcm_on1}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l178 lab=vcm}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MVP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l180 lab=vcm}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l181 lab=vcm_off1}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l182 lab=bot1}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MR0 L=0.15 W=0.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l184 lab=vref}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l185 lab=ref_gate0}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l186 lab=bot0}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l187 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -550 0 0 {name=MG0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l188 lab=bot0}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l189 lab=gnd_gate0}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l192 lab=bot0}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l193 lab=vcm_on0}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l194 lab=vcm}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MVP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l196 lab=vcm}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l197 lab=vcm_off0}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l198 lab=bot0}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l199 lab=vdd}
T {VREF pfet: a quarter over its settling size, so a plate at VREF moves like one at ground under the comparator kick. Ground nfet: full vdd of gate drive, a fifth of the pfet width. VCM gate: nfet alone conducts at ss_cold, sized there} 0 -800 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 0 0 0 0 {name=XNOR8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l200 lab=ref8}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l201 lab=gnd8}
C {devices/lab_pin.sym} -60 20 0 0 {name=l202 lab=ref_active8}
C {devices/lab_pin.sym} -60 60 0 0 {name=l203 lab=gnd_gate8}
C {devices/lab_pin.sym} 60 0 0 0 {name=l204 lab=idle8}
C {sky130_stdcells/and2_1.sym} 0 200 0 0 {name=XVCM8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 180 0 0 {name=l205 lab=hold}
C {devices/lab_pin.sym} -60 220 0 0 {name=l206 lab=idle8}
C {devices/lab_pin.sym} 60 200 0 0 {name=l207 lab=vcm_on8}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=XVCMB8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l208 lab=vcm_on8}
C {devices/lab_pin.sym} 40 300 0 0 {name=l209 lab=vcm_off8}
C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=XREF8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 380 0 0 {name=l210 lab=ref8}
C {devices/lab_pin.sym} -60 420 0 0 {name=l211 lab=vcm_off8}
C {devices/lab_pin.sym} 60 400 0 0 {name=l212 lab=ref_gate8}
C {sky130_stdcells/inv_1.sym} 0 500 0 0 {name=XREFA8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 500 0 0 {name=l213 lab=ref_gate8}
C {devices/lab_pin.sym} 40 500 0 0 {name=l214 lab=ref_active8}
C {sky130_stdcells/and2_1.sym} 0 600 0 0 {name=XGND8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 580 0 0 {name=l215 lab=gnd8}
C {devices/lab_pin.sym} -60 620 0 0 {name=l216 lab=vcm_off8}
C {devices/lab_pin.sym} 60 600 0 0 {name=l217 lab=gnd_gate8}
C {sky130_stdcells/nor4_1.sym} 300 0 0 0 {name=XNOR7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l218 lab=ref7}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l219 lab=gnd7}
C {devices/lab_pin.sym} 240 20 0 0 {name=l220 lab=ref_active7}
C {devices/lab_pin.sym} 240 60 0 0 {name=l221 lab=gnd_gate7}
C {devices/lab_pin.sym} 360 0 0 0 {name=l222 lab=idle7}
C {sky130_stdcells/and2_1.sym} 300 200 0 0 {name=XVCM7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 180 0 0 {name=l223 lab=hold}
C {devices/lab_pin.sym} 240 220 0 0 {name=l224 lab=idle7}
C {devices/lab_pin.sym} 360 200 0 0 {name=l225 lab=vcm_on7}
C {sky130_stdcells/inv_1.sym} 300 300 0 0 {name=XVCMB7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 300 0 0 {name=l226 lab=vcm_on7}
C {devices/lab_pin.sym} 340 300 0 0 {name=l227 lab=vcm_off7}
C {sky130_stdcells/nand2_1.sym} 300 400 0 0 {name=XREF7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 380 0 0 {name=l228 lab=ref7}
C {devices/lab_pin.sym} 240 420 0 0 {name=l229 lab=vcm_off7}
C {devices/lab_pin.sym} 360 400 0 0 {name=l230 lab=ref_gate7}
C {sky130_stdcells/inv_1.sym} 300 500 0 0 {name=XREFA7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 500 0 0 {name=l231 lab=ref_gate7}
C {devices/lab_pin.sym} 340 500 0 0 {name=l232 lab=ref_active7}
C {sky130_stdcells/and2_1.sym} 300 600 0 0 {name=XGND7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 580 0 0 {name=l233 lab=gnd7}
C {devices/lab_pin.sym} 240 620 0 0 {name=l234 lab=vcm_off7}
C {devices/lab_pin.sym} 360 600 0 0 {name=l235 lab=gnd_gate7}
C {sky130_stdcells/nor4_1.sym} 600 0 0 0 {name=XNOR6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l236 lab=ref6}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l237 lab=gnd6}
C {devices/lab_pin.sym} 540 20 0 0 {name=l238 lab=ref_active6}
C {devices/lab_pin.sym} 540 60 0 0 {name=l239 lab=gnd_gate6}
C {devices/lab_pin.sym} 660 0 0 0 {name=l240 lab=idle6}
C {sky130_stdcells/and2_1.sym} 600 200 0 0 {name=XVCM6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 180 0 0 {name=l241 lab=hold}
C {devices/lab_pin.sym} 540 220 0 0 {name=l242 lab=idle6}
C {devices/lab_pin.sym} 660 200 0 0 {name=l243 lab=vcm_on6}
C {sky130_stdcells/inv_1.sym} 600 300 0 0 {name=XVCMB6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 300 0 0 {name=l244 lab=vcm_on6}
C {devices/lab_pin.sym} 640 300 0 0 {name=l245 lab=vcm_off6}
C {sky130_stdcells/nand2_1.sym} 600 400 0 0 {name=XREF6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 380 0 0 {name=l246 lab=ref6}
C {devices/lab_pin.sym} 540 420 0 0 {name=l247 lab=vcm_off6}
C {devices/lab_pin.sym} 660 400 0 0 {name=l248 lab=ref_gate6}
C {sky130_stdcells/inv_1.sym} 600 500 0 0 {name=XREFA6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 500 0 0 {name=l249 lab=ref_gate6}
C {devices/lab_pin.sym} 640 500 0 0 {name=l250 lab=ref_active6}
C {sky130_stdcells/and2_1.sym} 600 600 0 0 {name=XGND6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 580 0 0 {name=l251 lab=gnd6}
C {devices/lab_pin.sym} 540 620 0 0 {name=l252 lab=vcm_off6}
C {devices/lab_pin.sym} 660 600 0 0 {name=l253 lab=gnd_gate6}
C {sky130_stdcells/nor4_1.sym} 900 0 0 0 {name=XNOR5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l254 lab=ref5}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l255 lab=gnd5}
C {devices/lab_pin.sym} 840 20 0 0 {name=l256 lab=ref_active5}
C {devices/lab_pin.sym} 840 60 0 0 {name=l257 lab=gnd_gate5}
C {devices/lab_pin.sym} 960 0 0 0 {name=l258 lab=idle5}
C {sky130_stdcells/and2_1.sym} 900 200 0 0 {name=XVCM5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 180 0 0 {name=l259 lab=hold}
C {devices/lab_pin.sym} 840 220 0 0 {name=l260 lab=idle5}
C {devices/lab_pin.sym} 960 200 0 0 {name=l261 lab=vcm_on5}
C {sky130_stdcells/inv_1.sym} 900 300 0 0 {name=XVCMB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 300 0 0 {name=l262 lab=vcm_on5}
C {devices/lab_pin.sym} 940 300 0 0 {name=l263 lab=vcm_off5}
C {sky130_stdcells/nand2_1.sym} 900 400 0 0 {name=XREF5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 380 0 0 {name=l264 lab=ref5}
C {devices/lab_pin.sym} 840 420 0 0 {name=l265 lab=vcm_off5}
C {devices/lab_pin.sym} 960 400 0 0 {name=l266 lab=ref_gate5}
C {sky130_stdcells/inv_1.sym} 900 500 0 0 {name=XREFA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 500 0 0 {name=l267 lab=ref_gate5}
C {devices/lab_pin.sym} 940 500 0 0 {name=l268 lab=ref_active5}
C {sky130_stdcells/and2_1.sym} 900 600 0 0 {name=XGND5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 580 0 0 {name=l269 lab=gnd5}
C {devices/lab_pin.sym} 840 620 0 0 {name=l270 lab=vcm_off5}
C {devices/lab_pin.sym} 960 600 0 0 {name=l271 lab=gnd_gate5}
C {sky130_stdcells/nor4_1.sym} 1200 0 0 0 {name=XNOR4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l272 lab=ref4}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l273 lab=gnd4}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l274 lab=ref_active4}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l275 lab=gnd_gate4}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l276 lab=idle4}
C {sky130_stdcells/and2_1.sym} 1200 200 0 0 {name=XVCM4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l277 lab=hold}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l278 lab=idle4}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l279 lab=vcm_on4}
C {sky130_stdcells/inv_1.sym} 1200 300 0 0 {name=XVCMB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l280 lab=vcm_on4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l281 lab=vcm_off4}
C {sky130_stdcells/nand2_1.sym} 1200 400 0 0 {name=XREF4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l282 lab=ref4}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l283 lab=vcm_off4}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l284 lab=ref_gate4}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=XREFA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l285 lab=ref_gate4}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l286 lab=ref_active4}
C {sky130_stdcells/and2_1.sym} 1200 600 0 0 {name=XGND4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l287 lab=gnd4}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l288 lab=vcm_off4}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l289 lab=gnd_gate4}
C {sky130_stdcells/nor4_1.sym} 1500 0 0 0 {name=XNOR3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l290 lab=ref3}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l291 lab=gnd3}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l292 lab=ref_active3}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l293 lab=gnd_gate3}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l294 lab=idle3}
C {sky130_stdcells/and2_1.sym} 1500 200 0 0 {name=XVCM3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l295 lab=hold}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l296 lab=idle3}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l297 lab=vcm_on3}
C {sky130_stdcells/inv_1.sym} 1500 300 0 0 {name=XVCMB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l298 lab=vcm_on3}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l299 lab=vcm_off3}
C {sky130_stdcells/nand2_1.sym} 1500 400 0 0 {name=XREF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 380 0 0 {name=l300 lab=ref3}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l301 lab=vcm_off3}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l302 lab=ref_gate3}
C {sky130_stdcells/inv_1.sym} 1500 500 0 0 {name=XREFA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l303 lab=ref_gate3}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l304 lab=ref_active3}
C {sky130_stdcells/and2_1.sym} 1500 600 0 0 {name=XGND3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l305 lab=gnd3}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l306 lab=vcm_off3}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l307 lab=gnd_gate3}
C {sky130_stdcells/nor4_1.sym} 1800 0 0 0 {name=XNOR2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 -60 0 0 {name=l308 lab=ref2}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=l309 lab=gnd2}
C {devices/lab_pin.sym} 1740 20 0 0 {name=l310 lab=ref_active2}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l311 lab=gnd_gate2}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l312 lab=idle2}
C {sky130_stdcells/and2_1.sym} 1800 200 0 0 {name=XVCM2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 180 0 0 {name=l313 lab=hold}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l314 lab=idle2}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l315 lab=vcm_on2}
C {sky130_stdcells/inv_1.sym} 1800 300 0 0 {name=XVCMB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l316 lab=vcm_on2}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l317 lab=vcm_off2}
C {sky130_stdcells/nand2_1.sym} 1800 400 0 0 {name=XREF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l318 lab=ref2}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l319 lab=vcm_off2}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l320 lab=ref_gate2}
C {sky130_stdcells/inv_1.sym} 1800 500 0 0 {name=XREFA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l321 lab=ref_gate2}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l322 lab=ref_active2}
C {sky130_stdcells/and2_1.sym} 1800 600 0 0 {name=XGND2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l323 lab=gnd2}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l324 lab=vcm_off2}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l325 lab=gnd_gate2}
C {sky130_stdcells/nor4_1.sym} 2100 0 0 0 {name=XNOR1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 -60 0 0 {name=l326 lab=ref1}
C {devices/lab_pin.sym} 2040 -20 0 0 {name=l327 lab=gnd1}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l328 lab=ref_active1}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l329 lab=gnd_gate1}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l330 lab=idle1}
C {sky130_stdcells/and2_1.sym} 2100 200 0 0 {name=XVCM1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 180 0 0 {name=l331 lab=hold}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l332 lab=idle1}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l333 lab=vcm_on1}
C {sky130_stdcells/inv_1.sym} 2100 300 0 0 {name=XVCMB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l334 lab=vcm_on1}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l335 lab=vcm_off1}
C {sky130_stdcells/nand2_1.sym} 2100 400 0 0 {name=XREF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 380 0 0 {name=l336 lab=ref1}
C {devices/lab_pin.sym} 2040 420 0 0 {name=l337 lab=vcm_off1}
C {devices/lab_pin.sym} 2160 400 0 0 {name=l338 lab=ref_gate1}
C {sky130_stdcells/inv_1.sym} 2100 500 0 0 {name=XREFA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l339 lab=ref_gate1}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l340 lab=ref_active1}
C {sky130_stdcells/and2_1.sym} 2100 600 0 0 {name=XGND1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 580 0 0 {name=l341 lab=gnd1}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l342 lab=vcm_off1}
C {devices/lab_pin.sym} 2160 600 0 0 {name=l343 lab=gnd_gate1}
C {sky130_stdcells/nor4_1.sym} 2400 0 0 0 {name=XNOR0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l344 lab=ref0}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l345 lab=gnd0}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l346 lab=ref_active0}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l347 lab=gnd_gate0}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l348 lab=idle0}
C {sky130_stdcells/and2_1.sym} 2400 200 0 0 {name=XVCM0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l349 lab=hold}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l350 lab=idle0}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l351 lab=vcm_on0}
C {sky130_stdcells/inv_1.sym} 2400 300 0 0 {name=XVCMB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l352 lab=vcm_on0}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l353 lab=vcm_off0}
C {sky130_stdcells/nand2_1.sym} 2400 400 0 0 {name=XREF0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l354 lab=ref0}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l355 lab=vcm_off0}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l356 lab=ref_gate0}
C {sky130_stdcells/inv_1.sym} 2400 500 0 0 {name=XREFA0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l357 lab=ref_gate0}
C {devices/lab_pin.sym} 2440 500 0 0 {name=l358 lab=ref_active0}
C {sky130_stdcells/and2_1.sym} 2400 600 0 0 {name=XGND0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l359 lab=gnd0}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l360 lab=vcm_off0}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l361 lab=gnd_gate0}
T {A driver turns on only after its VCM switch is off, and the VCM switch only after both drivers are off} 0 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=XHOLDB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 900 0 0 {name=l362 lab=hold}
C {devices/lab_pin.sym} 40 900 0 0 {name=l363 lab=hold_b}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l364 lab=botd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l365 lab=hold}
C {devices/lab_pin.sym} 220 930 0 0 {name=l366 lab=vcm}
C {devices/lab_pin.sym} 220 900 0 0 {name=l367 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l368 lab=vcm}
C {devices/lab_pin.sym} 380 900 0 0 {name=l369 lab=hold_b}
C {devices/lab_pin.sym} 420 930 0 0 {name=l370 lab=botd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l371 lab=vdd}
C {sky130_stdcells/inv_1.sym} 600 900 0 0 {name=XTOPB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 900 0 0 {name=l372 lab=sample_top}
C {devices/lab_pin.sym} 640 900 0 0 {name=l373 lab=sample_top_b}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MTN L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l374 lab=top}
C {devices/lab_pin.sym} 780 900 0 0 {name=l375 lab=sample_top}
C {devices/lab_pin.sym} 820 930 0 0 {name=l376 lab=vcm}
C {devices/lab_pin.sym} 820 900 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MTP L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l378 lab=vcm}
C {devices/lab_pin.sym} 980 900 0 0 {name=l379 lab=sample_top_b}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l380 lab=top}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l381 lab=vdd}
T {Top switch: wide for 2 ns at ss_cold, where the pfet is off; its charge injection is common mode} 800 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CREF[3:0] model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l382 lab=vref}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l383 lab=vss}
T {VREF decoupling, 10 pF holds the capacitor 8 step} 1300 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW0 m=1 value=40f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l384 lab=top}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l385 lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=CW1 m=1 value=18f}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l386 lab=bot8}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l387 lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l388 lab=bot7}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l389 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=CW3 m=1 value=6f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l390 lab=bot6}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l391 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=CW4 m=1 value=4f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l392 lab=bot5}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l393 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l394 lab=bot4}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l395 lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=CW6 m=1 value=2.5f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l396 lab=bot3}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l397 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=CW7 m=1 value=2.25f}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l398 lab=bot2}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l399 lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=CW8 m=1 value=2.125f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l400 lab=bot1}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l401 lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=CW9 m=1 value=2.0625f}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l402 lab=bot0}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l403 lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l404 lab=botd}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l405 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=CW11 m=1 value=30f}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l406 lab=vcm}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l407 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=CW12 m=1 value=30f}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l408 lab=vref}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l409 lab=vss}
T {Wire estimates until layout} 0 1120 0 0 0.2 0.2 {}
