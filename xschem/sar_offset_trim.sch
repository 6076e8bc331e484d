v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim on the top plates} -400 -2200 0 0 0.2 0.2 {}
T {Written by xschem/make_sar_offset_trim.py, do not edit by hand} -400 -2160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -2000 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -400 -1960 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} -400 -1920 0 0 {name=p3 lab=trim5}
C {devices/ipin.sym} -400 -1880 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -400 -1840 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -400 -1800 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -1760 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -400 -1720 0 0 {name=p8 lab=trim0}
C {devices/ipin.sym} -400 -1680 0 0 {name=p9 lab=reset}
C {devices/ipin.sym} -400 -1640 0 0 {name=p10 lab=park}
C {devices/iopin.sym} -400 -1600 0 0 {name=p11 lab=vref}
C {devices/iopin.sym} -400 -1560 0 0 {name=p12 lab=vcm}
C {devices/iopin.sym} -400 -1520 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -1480 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=XC5 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l15 lab=bridge}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l16 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=XC4 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l17 lab=bridge}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l18 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1000 0 0 {name=XC3 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 0 {name=l19 lab=bridge}
C {devices/lab_pin.sym} 400 -970 0 0 {name=l20 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1000 0 0 {name=XC2 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l21 lab=bridge}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l22 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1000 0 0 {name=XC1 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l23 lab=bridge}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l24 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1000 0 0 {name=XC0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l25 lab=bridge}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l26 lab=bot0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1000 0 0 {name=XCf model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l27 lab=bridge}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l28 lab=botf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1000 0 0 {name=XCS model=cap_mim_m3_1 W=2 L=2 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l29 lab=topp}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l30 lab=bridge}
T {Sum at the hold is -1.2 V * (code - 32) units, code 32 gives none} 0 -1140 0 0 0.2 0.2 {}
T {Step 1.2 V * 20 / ((64 + 20 + 0.5) * (572 + 20) - 20^2) = 0.48 mV} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1000 0 0 {name=XCSR model=cap_mim_m3_1 W=2 L=2 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1030 0 0 {name=l31 lab=topn}
C {devices/lab_pin.sym} 1800 -970 0 0 {name=l32 lab=replica}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1000 0 0 {name=XCR model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1030 0 0 {name=l33 lab=replica}
C {devices/lab_pin.sym} 2000 -970 0 0 {name=l34 lab=vcm}
T {Replica gives topn the same static load} 1800 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MR5 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l35 lab=vref}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l36 lab=ref_gate5}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l37 lab=bot5}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l38 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MG5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l39 lab=bot5}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l40 lab=gnd_gate5}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MVN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l43 lab=bot5}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l44 lab=vcm_on}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MVP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l48 lab=vcm_off}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l49 lab=bot5}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MR4 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l51 lab=vref}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l52 lab=ref_gate4}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l53 lab=bot4}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l54 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MG4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l55 lab=bot4}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l56 lab=gnd_gate4}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MVN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l59 lab=bot4}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l60 lab=vcm_on}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MVP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l64 lab=vcm_off}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l65 lab=bot4}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MR3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l67 lab=vref}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l68 lab=ref_gate3}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l69 lab=bot3}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l70 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l71 lab=bot3}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l72 lab=gnd_gate3}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MVN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l75 lab=bot3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l76 lab=vcm_on}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MVP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l79 lab=vcm}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l80 lab=vcm_off}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l81 lab=bot3}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MR2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l83 lab=vref}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l84 lab=ref_gate2}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l85 lab=bot2}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l86 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 900 -550 0 0 {name=MG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l87 lab=bot2}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l88 lab=gnd_gate2}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MVN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l91 lab=bot2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l92 lab=vcm_on}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MVP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l95 lab=vcm}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l96 lab=vcm_off}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l97 lab=bot2}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l99 lab=vref}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l100 lab=ref_gate1}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l101 lab=bot1}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l102 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=MG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l103 lab=bot1}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l104 lab=gnd_gate1}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MVN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l107 lab=bot1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l108 lab=vcm_on}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MVP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l112 lab=vcm_off}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l113 lab=bot1}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l115 lab=vref}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l116 lab=ref_gate0}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l117 lab=bot0}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l118 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=MG0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l119 lab=bot0}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l120 lab=gnd_gate0}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MVN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l123 lab=bot0}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l124 lab=vcm_on}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MVP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l128 lab=vcm_off}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l129 lab=bot0}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MRf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l131 lab=vref}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l132 lab=drive_b}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l133 lab=botf}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l134 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -550 0 0 {name=MGf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l135 lab=botf}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MVNf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l139 lab=botf}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l140 lab=vcm_on}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MVPf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l143 lab=vcm}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l144 lab=vcm_off}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l145 lab=botf}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l146 lab=vdd}
T {VREF pfet: binary with the units down to the minimum, and 6 um for 32 units brings code 0 within 0.01 mV 8 ns after park falls at ss_cold. Ground nfet: full vdd of gate drive, a fifth of the pfet width. VCM gate: as the arrays' own, nfet alone conducts at ss_cold and no narrower than 1 um. The fixed unit's ground nfet stays off and is kept for the matching load} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=MBRIDGEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l147 lab=bridge}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l148 lab=reset}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l149 lab=vcm}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -550 0 0 {name=MBRIDGEP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l151 lab=vcm}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l152 lab=reset_b}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l153 lab=bridge}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -700 0 0 {name=MREPLICAN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=l155 lab=replica}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l156 lab=reset}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=l157 lab=vcm}
C {devices/lab_pin.sym} 2820 -700 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -550 0 0 {name=MREPLICAP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -580 0 0 {name=l159 lab=vcm}
C {devices/lab_pin.sym} 2780 -550 0 0 {name=l160 lab=reset_b}
C {devices/lab_pin.sym} 2820 -520 0 0 {name=l161 lab=replica}
C {devices/lab_pin.sym} 2820 -550 0 0 {name=l162 lab=vdd}
T {Reset gate: about 3 ns on the 0.9 pF bridge at ss_cold by estimate, and the bridge sits within 0.3 mV of VCM when park falls there. Its twin on the replica cancels its charge} 2400 -800 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2400 0 0 0 {name=XPARKD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l163 lab=park}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l164 lab=park_late}
C {sky130_stdcells/nor2_2.sym} 2400 100 0 0 {name=XDRIVE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 80 0 0 {name=l165 lab=park}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l166 lab=park_late}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l167 lab=drive}
C {sky130_stdcells/or2_2.sym} 2400 200 0 0 {name=XDRIVEB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l168 lab=park}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l169 lab=park_late}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l170 lab=drive_b}
C {sky130_stdcells/and2_2.sym} 2400 300 0 0 {name=XVCMON VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 280 0 0 {name=l171 lab=park}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l172 lab=park_late}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l173 lab=vcm_on}
C {sky130_stdcells/nand2_2.sym} 2400 400 0 0 {name=XVCMOFF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l174 lab=park}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l175 lab=park_late}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l176 lab=vcm_off}
T {The drivers take over a delay cell after the VCM switches open, and let go a delay cell before they close} 2400 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 100 0 0 {name=XREF5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 80 0 0 {name=l177 lab=trim5}
C {devices/lab_pin.sym} -60 120 0 0 {name=l178 lab=drive_b}
C {devices/lab_pin.sym} 60 100 0 0 {name=l179 lab=ref_gate5}
C {sky130_stdcells/and2_1.sym} 0 200 0 0 {name=XGND5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 180 0 0 {name=l180 lab=trim5}
C {devices/lab_pin.sym} -60 220 0 0 {name=l181 lab=drive}
C {devices/lab_pin.sym} 60 200 0 0 {name=l182 lab=gnd_gate5}
C {sky130_stdcells/or2_1.sym} 300 100 0 0 {name=XREF4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 80 0 0 {name=l183 lab=trim4}
C {devices/lab_pin.sym} 240 120 0 0 {name=l184 lab=drive_b}
C {devices/lab_pin.sym} 360 100 0 0 {name=l185 lab=ref_gate4}
C {sky130_stdcells/and2_1.sym} 300 200 0 0 {name=XGND4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 180 0 0 {name=l186 lab=trim4}
C {devices/lab_pin.sym} 240 220 0 0 {name=l187 lab=drive}
C {devices/lab_pin.sym} 360 200 0 0 {name=l188 lab=gnd_gate4}
C {sky130_stdcells/or2_1.sym} 600 100 0 0 {name=XREF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 80 0 0 {name=l189 lab=trim3}
C {devices/lab_pin.sym} 540 120 0 0 {name=l190 lab=drive_b}
C {devices/lab_pin.sym} 660 100 0 0 {name=l191 lab=ref_gate3}
C {sky130_stdcells/and2_1.sym} 600 200 0 0 {name=XGND3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 180 0 0 {name=l192 lab=trim3}
C {devices/lab_pin.sym} 540 220 0 0 {name=l193 lab=drive}
C {devices/lab_pin.sym} 660 200 0 0 {name=l194 lab=gnd_gate3}
C {sky130_stdcells/or2_1.sym} 900 100 0 0 {name=XREF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 80 0 0 {name=l195 lab=trim2}
C {devices/lab_pin.sym} 840 120 0 0 {name=l196 lab=drive_b}
C {devices/lab_pin.sym} 960 100 0 0 {name=l197 lab=ref_gate2}
C {sky130_stdcells/and2_1.sym} 900 200 0 0 {name=XGND2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 180 0 0 {name=l198 lab=trim2}
C {devices/lab_pin.sym} 840 220 0 0 {name=l199 lab=drive}
C {devices/lab_pin.sym} 960 200 0 0 {name=l200 lab=gnd_gate2}
C {sky130_stdcells/or2_1.sym} 1200 100 0 0 {name=XREF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l201 lab=trim1}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l202 lab=drive_b}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l203 lab=ref_gate1}
C {sky130_stdcells/and2_1.sym} 1200 200 0 0 {name=XGND1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l204 lab=trim1}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l205 lab=drive}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l206 lab=gnd_gate1}
C {sky130_stdcells/or2_1.sym} 1500 100 0 0 {name=XREF0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 80 0 0 {name=l207 lab=trim0}
C {devices/lab_pin.sym} 1440 120 0 0 {name=l208 lab=drive_b}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l209 lab=ref_gate0}
C {sky130_stdcells/and2_1.sym} 1500 200 0 0 {name=XGND0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l210 lab=trim0}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l211 lab=drive}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l212 lab=gnd_gate0}
T {A bit of 1 takes its group to ground and a bit of 0 to VREF. The fixed unit goes to VREF on drive_b. The code moves only while park is high, so a group never swaps driver while driven, except at a reset of the logic} 0 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2400 500 0 0 {name=XRESETB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l213 lab=reset}
C {devices/lab_pin.sym} 2440 500 0 0 {name=l214 lab=reset_b}
C {devices/capa.sym} 0 1200 0 0 {name=CW0 m=1 value=5f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l215 lab=bridge}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l217 lab=replica}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l219 lab=reset}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l221 lab=reset_b}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l223 lab=park}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l225 lab=park_late}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=CW6 m=1 value=10f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l227 lab=drive}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=CW7 m=1 value=10f}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l229 lab=drive_b}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=CW8 m=1 value=15f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l231 lab=vcm_on}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=CW9 m=1 value=15f}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l233 lab=vcm_off}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l235 lab=bot5}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=CW11 m=1 value=3f}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l237 lab=ref_gate5}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=CW12 m=1 value=3f}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l239 lab=gnd_gate5}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=CW13 m=1 value=2f}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l241 lab=bot4}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 2800 1200 0 0 {name=CW14 m=1 value=3f}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l243 lab=ref_gate4}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 3000 1200 0 0 {name=CW15 m=1 value=3f}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l245 lab=gnd_gate4}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 3200 1200 0 0 {name=CW16 m=1 value=2f}
C {devices/lab_pin.sym} 3200 1170 0 0 {name=l247 lab=bot3}
C {devices/lab_pin.sym} 3200 1230 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 3400 1200 0 0 {name=CW17 m=1 value=3f}
C {devices/lab_pin.sym} 3400 1170 0 0 {name=l249 lab=ref_gate3}
C {devices/lab_pin.sym} 3400 1230 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 3600 1200 0 0 {name=CW18 m=1 value=3f}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l251 lab=gnd_gate3}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 3800 1200 0 0 {name=CW19 m=1 value=2f}
C {devices/lab_pin.sym} 3800 1170 0 0 {name=l253 lab=bot2}
C {devices/lab_pin.sym} 3800 1230 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 4000 1200 0 0 {name=CW20 m=1 value=3f}
C {devices/lab_pin.sym} 4000 1170 0 0 {name=l255 lab=ref_gate2}
C {devices/lab_pin.sym} 4000 1230 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 4200 1200 0 0 {name=CW21 m=1 value=3f}
C {devices/lab_pin.sym} 4200 1170 0 0 {name=l257 lab=gnd_gate2}
C {devices/lab_pin.sym} 4200 1230 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 4400 1200 0 0 {name=CW22 m=1 value=2f}
C {devices/lab_pin.sym} 4400 1170 0 0 {name=l259 lab=bot1}
C {devices/lab_pin.sym} 4400 1230 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 4600 1200 0 0 {name=CW23 m=1 value=3f}
C {devices/lab_pin.sym} 4600 1170 0 0 {name=l261 lab=ref_gate1}
C {devices/lab_pin.sym} 4600 1230 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 4800 1200 0 0 {name=CW24 m=1 value=3f}
C {devices/lab_pin.sym} 4800 1170 0 0 {name=l263 lab=gnd_gate1}
C {devices/lab_pin.sym} 4800 1230 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 5000 1200 0 0 {name=CW25 m=1 value=2f}
C {devices/lab_pin.sym} 5000 1170 0 0 {name=l265 lab=bot0}
C {devices/lab_pin.sym} 5000 1230 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 5200 1200 0 0 {name=CW26 m=1 value=3f}
C {devices/lab_pin.sym} 5200 1170 0 0 {name=l267 lab=ref_gate0}
C {devices/lab_pin.sym} 5200 1230 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 5400 1200 0 0 {name=CW27 m=1 value=3f}
C {devices/lab_pin.sym} 5400 1170 0 0 {name=l269 lab=gnd_gate0}
C {devices/lab_pin.sym} 5400 1230 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 5600 1200 0 0 {name=CW28 m=1 value=2f}
C {devices/lab_pin.sym} 5600 1170 0 0 {name=l271 lab=botf}
C {devices/lab_pin.sym} 5600 1230 0 0 {name=l272 lab=vss}
T {Wire estimates until the cell is drawn} 0 1120 0 0 0.2 0.2 {}
