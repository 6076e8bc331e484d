v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flipped-voltage-follower VCM buffer} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=vcm_in}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RBIAS W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l6 lab=bias_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=vss}
T {204 kohm, 5 uA at tt} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBIAS L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=bias_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=bias_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {Long for mirror accuracy} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MFEED L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 lab=bias_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=bias_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
T {Copies the reference into the pfet diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSINK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l16 lab=shunt_gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=bias_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=vss}
T {Half the reference through RSHIFT} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPBIAS L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l20 lab=bias_p}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l21 lab=bias_p}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l23 lab=vdd}
T {Unit finger 2 um by 1 um} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPREP L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l24 lab=follower_gate}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=bias_p}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l27 lab=vdd}
T {One unit into the replica} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPX L=1 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l28 lab=x}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l29 lab=bias_p}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l31 lab=vdd}
T {Six units for M1 and a half for the shift} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPSTAND L=1 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l32 lab=vcm}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l33 lab=bias_p}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l35 lab=vdd}
T {Standing source, 52 uA at ss_cold} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l36 lab=follower_gate}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l37 lab=follower_gate}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l38 lab=vcm_in}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l39 lab=vss}
T {Replica, one M1 finger} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M1 L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l41 lab=follower_gate}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l43 lab=vss}
T {Six replica fingers, VDSAT under 0.11 V} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CGATE model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l44 lab=follower_gate}
C {devices/lab_pin.sym} 600 230 0 0 {name=l45 lab=vss}
T {0.4 pF holds the M1 gate, charges in 100 ns} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=RSHIFT W=0.35 L=155 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l47 lab=shunt_gate}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l48 lab=vss}
T {0.29 to 0.47 V shift keeps M1 saturated} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CSHIFT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l49 lab=shunt_gate}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l50 lab=x}
T {Carries the loop past RSHIFT} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l52 lab=shunt_gate}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l54 lab=vss}
T {Short for speed, carries 70 to 140 uA} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RCOMP W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 900 330 0 0 {name=l56 lab=compensation}
C {devices/lab_pin.sym} 880 300 0 0 {name=l57 lab=vss}
T {Sets the 25 to 38 MHz crossing} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CCOMP[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l58 lab=compensation}
C {devices/lab_pin.sym} 900 530 0 0 {name=l59 lab=vss}
T {3.6 pF, zero well below the crossing} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CDEC[49:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l61 lab=vss}
T {91 pF, holds the capacitor 8 dip under 10 mV} 1240 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=CW0 m=1 value=5f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l62 lab=x}
C {devices/lab_pin.sym} 0 930 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 200 900 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 200 870 0 0 {name=l64 lab=shunt_gate}
C {devices/lab_pin.sym} 200 930 0 0 {name=l65 lab=vss}
C {devices/capa.sym} 400 900 0 0 {name=CW2 m=1 value=4f}
C {devices/lab_pin.sym} 400 870 0 0 {name=l66 lab=follower_gate}
C {devices/lab_pin.sym} 400 930 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 600 900 0 0 {name=CW3 m=1 value=6f}
C {devices/lab_pin.sym} 600 870 0 0 {name=l68 lab=bias_p}
C {devices/lab_pin.sym} 600 930 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 800 900 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 800 870 0 0 {name=l70 lab=bias_n}
C {devices/lab_pin.sym} 800 930 0 0 {name=l71 lab=vss}
C {devices/capa.sym} 1000 900 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l72 lab=compensation}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l73 lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=CW6 m=1 value=20f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l75 lab=vss}
C {devices/capa.sym} 1400 900 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l76 lab=vcm_in}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l77 lab=vss}
T {Wire estimates until layout} 0 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MSTART L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l91 lab=follower_gate}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l92 lab=vcm}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l93 lab=vss}
T {Start-up source, off once vcm is up} 2140 -60 0 0 0.2 0.2 {}
