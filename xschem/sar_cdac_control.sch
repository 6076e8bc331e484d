v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDAC break-before-make control} -400 -2200 0 0 0.2 0.2 {}
T {Written by xschem/make_sar_cdac.py, do not edit by hand} -400 -2160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -2000 0 0 {name=p1 lab=ref8}
C {devices/ipin.sym} -400 -1960 0 0 {name=p2 lab=ref7}
C {devices/ipin.sym} -400 -1920 0 0 {name=p3 lab=ref6}
C {devices/ipin.sym} -400 -1880 0 0 {name=p4 lab=ref5}
C {devices/ipin.sym} -400 -1840 0 0 {name=p5 lab=ref4}
C {devices/ipin.sym} -400 -1800 0 0 {name=p6 lab=ref3}
C {devices/ipin.sym} -400 -1760 0 0 {name=p7 lab=ref2}
C {devices/ipin.sym} -400 -1720 0 0 {name=p8 lab=ref1}
C {devices/ipin.sym} -400 -1680 0 0 {name=p9 lab=ref0}
C {devices/ipin.sym} -400 -1640 0 0 {name=p10 lab=gnd8}
C {devices/ipin.sym} -400 -1600 0 0 {name=p11 lab=gnd7}
C {devices/ipin.sym} -400 -1560 0 0 {name=p12 lab=gnd6}
C {devices/ipin.sym} -400 -1520 0 0 {name=p13 lab=gnd5}
C {devices/ipin.sym} -400 -1480 0 0 {name=p14 lab=gnd4}
C {devices/ipin.sym} -400 -1440 0 0 {name=p15 lab=gnd3}
C {devices/ipin.sym} -400 -1400 0 0 {name=p16 lab=gnd2}
C {devices/ipin.sym} -400 -1360 0 0 {name=p17 lab=gnd1}
C {devices/ipin.sym} -400 -1320 0 0 {name=p18 lab=gnd0}
C {devices/ipin.sym} -400 -1280 0 0 {name=p19 lab=hold}
C {devices/ipin.sym} -400 -1240 0 0 {name=p20 lab=sample_top}
C {devices/opin.sym} -400 -1200 0 0 {name=p21 lab=ref_gate8}
C {devices/opin.sym} -400 -1160 0 0 {name=p22 lab=ref_gate7}
C {devices/opin.sym} -400 -1120 0 0 {name=p23 lab=ref_gate6}
C {devices/opin.sym} -400 -1080 0 0 {name=p24 lab=ref_gate5}
C {devices/opin.sym} -400 -1040 0 0 {name=p25 lab=ref_gate4}
C {devices/opin.sym} -400 -1000 0 0 {name=p26 lab=ref_gate3}
C {devices/opin.sym} -400 -960 0 0 {name=p27 lab=ref_gate2}
C {devices/opin.sym} -400 -920 0 0 {name=p28 lab=ref_gate1}
C {devices/opin.sym} -400 -880 0 0 {name=p29 lab=ref_gate0}
C {devices/opin.sym} -400 -840 0 0 {name=p30 lab=gnd_gate8}
C {devices/opin.sym} -400 -800 0 0 {name=p31 lab=gnd_gate7}
C {devices/opin.sym} -400 -760 0 0 {name=p32 lab=gnd_gate6}
C {devices/opin.sym} -400 -720 0 0 {name=p33 lab=gnd_gate5}
C {devices/opin.sym} -400 -680 0 0 {name=p34 lab=gnd_gate4}
C {devices/opin.sym} -400 -640 0 0 {name=p35 lab=gnd_gate3}
C {devices/opin.sym} -400 -600 0 0 {name=p36 lab=gnd_gate2}
C {devices/opin.sym} -400 -560 0 0 {name=p37 lab=gnd_gate1}
C {devices/opin.sym} -400 -520 0 0 {name=p38 lab=gnd_gate0}
C {devices/opin.sym} -400 -480 0 0 {name=p39 lab=vcm_on8}
C {devices/opin.sym} -400 -440 0 0 {name=p40 lab=vcm_on7}
C {devices/opin.sym} -400 -400 0 0 {name=p41 lab=vcm_on6}
C {devices/opin.sym} -400 -360 0 0 {name=p42 lab=vcm_on5}
C {devices/opin.sym} -400 -320 0 0 {name=p43 lab=vcm_on4}
C {devices/opin.sym} -400 -280 0 0 {name=p44 lab=vcm_on3}
C {devices/opin.sym} -400 -240 0 0 {name=p45 lab=vcm_on2}
C {devices/opin.sym} -400 -200 0 0 {name=p46 lab=vcm_on1}
C {devices/opin.sym} -400 -160 0 0 {name=p47 lab=vcm_on0}
C {devices/opin.sym} -400 -120 0 0 {name=p48 lab=vcm_off8}
C {devices/opin.sym} -400 -80 0 0 {name=p49 lab=vcm_off7}
C {devices/opin.sym} -400 -40 0 0 {name=p50 lab=vcm_off6}
C {devices/opin.sym} -400 0 0 0 {name=p51 lab=vcm_off5}
C {devices/opin.sym} -400 40 0 0 {name=p52 lab=vcm_off4}
C {devices/opin.sym} -400 80 0 0 {name=p53 lab=vcm_off3}
C {devices/opin.sym} -400 120 0 0 {name=p54 lab=vcm_off2}
C {devices/opin.sym} -400 160 0 0 {name=p55 lab=vcm_off1}
C {devices/opin.sym} -400 200 0 0 {name=p56 lab=vcm_off0}
C {devices/opin.sym} -400 240 0 0 {name=p57 lab=hold_b}
C {devices/opin.sym} -400 280 0 0 {name=p58 lab=sample_top_b}
C {devices/iopin.sym} -400 320 0 0 {name=p59 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p60 lab=vss}
C {sky130_stdcells/nor4_1.sym} 0 0 0 0 {name=XNOR8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l61 lab=ref8}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l62 lab=gnd8}
C {devices/lab_pin.sym} -60 20 0 0 {name=l63 lab=ref_active8}
C {devices/lab_pin.sym} -60 60 0 0 {name=l64 lab=gnd_gate8}
C {devices/lab_pin.sym} 60 0 0 0 {name=l65 lab=idle8}
C {sky130_stdcells/and2_1.sym} 0 200 0 0 {name=XVCM8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 180 0 0 {name=l66 lab=hold}
C {devices/lab_pin.sym} -60 220 0 0 {name=l67 lab=idle8}
C {devices/lab_pin.sym} 60 200 0 0 {name=l68 lab=vcm_on8}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=XVCMB8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l69 lab=vcm_on8}
C {devices/lab_pin.sym} 40 300 0 0 {name=l70 lab=vcm_off8}
C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=XREF8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 380 0 0 {name=l71 lab=ref8}
C {devices/lab_pin.sym} -60 420 0 0 {name=l72 lab=vcm_off8}
C {devices/lab_pin.sym} 60 400 0 0 {name=l73 lab=ref_gate8}
C {sky130_stdcells/inv_1.sym} 0 500 0 0 {name=XREFA8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 500 0 0 {name=l74 lab=ref_gate8}
C {devices/lab_pin.sym} 40 500 0 0 {name=l75 lab=ref_active8}
C {sky130_stdcells/and2_1.sym} 0 600 0 0 {name=XGND8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 580 0 0 {name=l76 lab=gnd8}
C {devices/lab_pin.sym} -60 620 0 0 {name=l77 lab=vcm_off8}
C {devices/lab_pin.sym} 60 600 0 0 {name=l78 lab=gnd_gate8}
C {sky130_stdcells/nor4_1.sym} 300 0 0 0 {name=XNOR7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l79 lab=ref7}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l80 lab=gnd7}
C {devices/lab_pin.sym} 240 20 0 0 {name=l81 lab=ref_active7}
C {devices/lab_pin.sym} 240 60 0 0 {name=l82 lab=gnd_gate7}
C {devices/lab_pin.sym} 360 0 0 0 {name=l83 lab=idle7}
C {sky130_stdcells/and2_1.sym} 300 200 0 0 {name=XVCM7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 180 0 0 {name=l84 lab=hold}
C {devices/lab_pin.sym} 240 220 0 0 {name=l85 lab=idle7}
C {devices/lab_pin.sym} 360 200 0 0 {name=l86 lab=vcm_on7}
C {sky130_stdcells/inv_1.sym} 300 300 0 0 {name=XVCMB7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 300 0 0 {name=l87 lab=vcm_on7}
C {devices/lab_pin.sym} 340 300 0 0 {name=l88 lab=vcm_off7}
C {sky130_stdcells/nand2_1.sym} 300 400 0 0 {name=XREF7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 380 0 0 {name=l89 lab=ref7}
C {devices/lab_pin.sym} 240 420 0 0 {name=l90 lab=vcm_off7}
C {devices/lab_pin.sym} 360 400 0 0 {name=l91 lab=ref_gate7}
C {sky130_stdcells/inv_1.sym} 300 500 0 0 {name=XREFA7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 500 0 0 {name=l92 lab=ref_gate7}
C {devices/lab_pin.sym} 340 500 0 0 {name=l93 lab=ref_active7}
C {sky130_stdcells/and2_1.sym} 300 600 0 0 {name=XGND7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 580 0 0 {name=l94 lab=gnd7}
C {devices/lab_pin.sym} 240 620 0 0 {name=l95 lab=vcm_off7}
C {devices/lab_pin.sym} 360 600 0 0 {name=l96 lab=gnd_gate7}
C {sky130_stdcells/nor4_1.sym} 600 0 0 0 {name=XNOR6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l97 lab=ref6}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l98 lab=gnd6}
C {devices/lab_pin.sym} 540 20 0 0 {name=l99 lab=ref_active6}
C {devices/lab_pin.sym} 540 60 0 0 {name=l100 lab=gnd_gate6}
C {devices/lab_pin.sym} 660 0 0 0 {name=l101 lab=idle6}
C {sky130_stdcells/and2_1.sym} 600 200 0 0 {name=XVCM6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 180 0 0 {name=l102 lab=hold}
C {devices/lab_pin.sym} 540 220 0 0 {name=l103 lab=idle6}
C {devices/lab_pin.sym} 660 200 0 0 {name=l104 lab=vcm_on6}
C {sky130_stdcells/inv_1.sym} 600 300 0 0 {name=XVCMB6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 300 0 0 {name=l105 lab=vcm_on6}
C {devices/lab_pin.sym} 640 300 0 0 {name=l106 lab=vcm_off6}
C {sky130_stdcells/nand2_1.sym} 600 400 0 0 {name=XREF6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 380 0 0 {name=l107 lab=ref6}
C {devices/lab_pin.sym} 540 420 0 0 {name=l108 lab=vcm_off6}
C {devices/lab_pin.sym} 660 400 0 0 {name=l109 lab=ref_gate6}
C {sky130_stdcells/inv_1.sym} 600 500 0 0 {name=XREFA6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 500 0 0 {name=l110 lab=ref_gate6}
C {devices/lab_pin.sym} 640 500 0 0 {name=l111 lab=ref_active6}
C {sky130_stdcells/and2_1.sym} 600 600 0 0 {name=XGND6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 580 0 0 {name=l112 lab=gnd6}
C {devices/lab_pin.sym} 540 620 0 0 {name=l113 lab=vcm_off6}
C {devices/lab_pin.sym} 660 600 0 0 {name=l114 lab=gnd_gate6}
C {sky130_stdcells/nor4_1.sym} 900 0 0 0 {name=XNOR5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l115 lab=ref5}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l116 lab=gnd5}
C {devices/lab_pin.sym} 840 20 0 0 {name=l117 lab=ref_active5}
C {devices/lab_pin.sym} 840 60 0 0 {name=l118 lab=gnd_gate5}
C {devices/lab_pin.sym} 960 0 0 0 {name=l119 lab=idle5}
C {sky130_stdcells/and2_1.sym} 900 200 0 0 {name=XVCM5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 180 0 0 {name=l120 lab=hold}
C {devices/lab_pin.sym} 840 220 0 0 {name=l121 lab=idle5}
C {devices/lab_pin.sym} 960 200 0 0 {name=l122 lab=vcm_on5}
C {sky130_stdcells/inv_1.sym} 900 300 0 0 {name=XVCMB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 300 0 0 {name=l123 lab=vcm_on5}
C {devices/lab_pin.sym} 940 300 0 0 {name=l124 lab=vcm_off5}
C {sky130_stdcells/nand2_1.sym} 900 400 0 0 {name=XREF5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 380 0 0 {name=l125 lab=ref5}
C {devices/lab_pin.sym} 840 420 0 0 {name=l126 lab=vcm_off5}
C {devices/lab_pin.sym} 960 400 0 0 {name=l127 lab=ref_gate5}
C {sky130_stdcells/inv_1.sym} 900 500 0 0 {name=XREFA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 500 0 0 {name=l128 lab=ref_gate5}
C {devices/lab_pin.sym} 940 500 0 0 {name=l129 lab=ref_active5}
C {sky130_stdcells/and2_1.sym} 900 600 0 0 {name=XGND5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 580 0 0 {name=l130 lab=gnd5}
C {devices/lab_pin.sym} 840 620 0 0 {name=l131 lab=vcm_off5}
C {devices/lab_pin.sym} 960 600 0 0 {name=l132 lab=gnd_gate5}
C {sky130_stdcells/nor4_1.sym} 1200 0 0 0 {name=XNOR4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l133 lab=ref4}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l134 lab=gnd4}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l135 lab=ref_active4}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l136 lab=gnd_gate4}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l137 lab=idle4}
C {sky130_stdcells/and2_1.sym} 1200 200 0 0 {name=XVCM4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l138 lab=hold}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l139 lab=idle4}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l140 lab=vcm_on4}
C {sky130_stdcells/inv_1.sym} 1200 300 0 0 {name=XVCMB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l141 lab=vcm_on4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l142 lab=vcm_off4}
C {sky130_stdcells/nand2_1.sym} 1200 400 0 0 {name=XREF4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l143 lab=ref4}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l144 lab=vcm_off4}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l145 lab=ref_gate4}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=XREFA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l146 lab=ref_gate4}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l147 lab=ref_active4}
C {sky130_stdcells/and2_1.sym} 1200 600 0 0 {name=XGND4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l148 lab=gnd4}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l149 lab=vcm_off4}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l150 lab=gnd_gate4}
C {sky130_stdcells/nor4_1.sym} 1500 0 0 0 {name=XNOR3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l151 lab=ref3}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l152 lab=gnd3}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l153 lab=ref_active3}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l154 lab=gnd_gate3}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l155 lab=idle3}
C {sky130_stdcells/and2_1.sym} 1500 200 0 0 {name=XVCM3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l156 lab=hold}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l157 lab=idle3}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l158 lab=vcm_on3}
C {sky130_stdcells/inv_1.sym} 1500 300 0 0 {name=XVCMB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l159 lab=vcm_on3}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l160 lab=vcm_off3}
C {sky130_stdcells/nand2_1.sym} 1500 400 0 0 {name=XREF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 380 0 0 {name=l161 lab=ref3}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l162 lab=vcm_off3}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l163 lab=ref_gate3}
C {sky130_stdcells/inv_1.sym} 1500 500 0 0 {name=XREFA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l164 lab=ref_gate3}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l165 lab=ref_active3}
C {sky130_stdcells/and2_1.sym} 1500 600 0 0 {name=XGND3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l166 lab=gnd3}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l167 lab=vcm_off3}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l168 lab=gnd_gate3}
C {sky130_stdcells/nor4_1.sym} 1800 0 0 0 {name=XNOR2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 -60 0 0 {name=l169 lab=ref2}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=l170 lab=gnd2}
C {devices/lab_pin.sym} 1740 20 0 0 {name=l171 lab=ref_active2}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l172 lab=gnd_gate2}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l173 lab=idle2}
C {sky130_stdcells/and2_1.sym} 1800 200 0 0 {name=XVCM2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 180 0 0 {name=l174 lab=hold}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l175 lab=idle2}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l176 lab=vcm_on2}
C {sky130_stdcells/inv_1.sym} 1800 300 0 0 {name=XVCMB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l177 lab=vcm_on2}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l178 lab=vcm_off2}
C {sky130_stdcells/nand2_1.sym} 1800 400 0 0 {name=XREF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l179 lab=ref2}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l180 lab=vcm_off2}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l181 lab=ref_gate2}
C {sky130_stdcells/inv_1.sym} 1800 500 0 0 {name=XREFA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l182 lab=ref_gate2}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l183 lab=ref_active2}
C {sky130_stdcells/and2_1.sym} 1800 600 0 0 {name=XGND2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l184 lab=gnd2}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l185 lab=vcm_off2}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l186 lab=gnd_gate2}
C {sky130_stdcells/nor4_1.sym} 2100 0 0 0 {name=XNOR1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 -60 0 0 {name=l187 lab=ref1}
C {devices/lab_pin.sym} 2040 -20 0 0 {name=l188 lab=gnd1}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l189 lab=ref_active1}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l190 lab=gnd_gate1}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l191 lab=idle1}
C {sky130_stdcells/and2_1.sym} 2100 200 0 0 {name=XVCM1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 180 0 0 {name=l192 lab=hold}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l193 lab=idle1}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l194 lab=vcm_on1}
C {sky130_stdcells/inv_1.sym} 2100 300 0 0 {name=XVCMB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l195 lab=vcm_on1}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l196 lab=vcm_off1}
C {sky130_stdcells/nand2_1.sym} 2100 400 0 0 {name=XREF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 380 0 0 {name=l197 lab=ref1}
C {devices/lab_pin.sym} 2040 420 0 0 {name=l198 lab=vcm_off1}
C {devices/lab_pin.sym} 2160 400 0 0 {name=l199 lab=ref_gate1}
C {sky130_stdcells/inv_1.sym} 2100 500 0 0 {name=XREFA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l200 lab=ref_gate1}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l201 lab=ref_active1}
C {sky130_stdcells/and2_1.sym} 2100 600 0 0 {name=XGND1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 580 0 0 {name=l202 lab=gnd1}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l203 lab=vcm_off1}
C {devices/lab_pin.sym} 2160 600 0 0 {name=l204 lab=gnd_gate1}
C {sky130_stdcells/nor4_1.sym} 2400 0 0 0 {name=XNOR0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l205 lab=ref0}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l206 lab=gnd0}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l207 lab=ref_active0}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l208 lab=gnd_gate0}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l209 lab=idle0}
C {sky130_stdcells/and2_1.sym} 2400 200 0 0 {name=XVCM0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l210 lab=hold}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l211 lab=idle0}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l212 lab=vcm_on0}
C {sky130_stdcells/inv_1.sym} 2400 300 0 0 {name=XVCMB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l213 lab=vcm_on0}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l214 lab=vcm_off0}
C {sky130_stdcells/nand2_1.sym} 2400 400 0 0 {name=XREF0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l215 lab=ref0}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l216 lab=vcm_off0}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l217 lab=ref_gate0}
C {sky130_stdcells/inv_1.sym} 2400 500 0 0 {name=XREFA0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l218 lab=ref_gate0}
C {devices/lab_pin.sym} 2440 500 0 0 {name=l219 lab=ref_active0}
C {sky130_stdcells/and2_1.sym} 2400 600 0 0 {name=XGND0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l220 lab=gnd0}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l221 lab=vcm_off0}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l222 lab=gnd_gate0}
T {A driver turns on only after its VCM switch is off, and the VCM switch only after both drivers are off} 0 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=XHOLDB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 900 0 0 {name=l223 lab=hold}
C {devices/lab_pin.sym} 40 900 0 0 {name=l224 lab=hold_b}
C {sky130_stdcells/inv_1.sym} 600 900 0 0 {name=XTOPB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 900 0 0 {name=l225 lab=sample_top}
C {devices/lab_pin.sym} 640 900 0 0 {name=l226 lab=sample_top_b}
C {devices/capa.sym} 0 1200 0 0 {name=CW0 m=1 value=3f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l227 lab=ref_gate8}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l229 lab=ref_gate7}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l231 lab=ref_gate6}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l233 lab=ref_gate5}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l235 lab=ref_gate4}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l237 lab=ref_gate3}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=CW6 m=1 value=3f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l239 lab=ref_gate2}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=CW7 m=1 value=3f}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l241 lab=ref_gate1}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=CW8 m=1 value=3f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l243 lab=ref_gate0}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=CW9 m=1 value=3f}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l245 lab=gnd_gate8}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=CW10 m=1 value=3f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l247 lab=gnd_gate7}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=CW11 m=1 value=3f}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l249 lab=gnd_gate6}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=CW12 m=1 value=3f}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l251 lab=gnd_gate5}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=CW13 m=1 value=3f}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l253 lab=gnd_gate4}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 2800 1200 0 0 {name=CW14 m=1 value=3f}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l255 lab=gnd_gate3}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 3000 1200 0 0 {name=CW15 m=1 value=3f}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l257 lab=gnd_gate2}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 3200 1200 0 0 {name=CW16 m=1 value=3f}
C {devices/lab_pin.sym} 3200 1170 0 0 {name=l259 lab=gnd_gate1}
C {devices/lab_pin.sym} 3200 1230 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 3400 1200 0 0 {name=CW17 m=1 value=3f}
C {devices/lab_pin.sym} 3400 1170 0 0 {name=l261 lab=gnd_gate0}
C {devices/lab_pin.sym} 3400 1230 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 3600 1200 0 0 {name=CW18 m=1 value=3f}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l263 lab=vcm_on8}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 3800 1200 0 0 {name=CW19 m=1 value=3f}
C {devices/lab_pin.sym} 3800 1170 0 0 {name=l265 lab=vcm_on7}
C {devices/lab_pin.sym} 3800 1230 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 4000 1200 0 0 {name=CW20 m=1 value=3f}
C {devices/lab_pin.sym} 4000 1170 0 0 {name=l267 lab=vcm_on6}
C {devices/lab_pin.sym} 4000 1230 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 4200 1200 0 0 {name=CW21 m=1 value=3f}
C {devices/lab_pin.sym} 4200 1170 0 0 {name=l269 lab=vcm_on5}
C {devices/lab_pin.sym} 4200 1230 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 4400 1200 0 0 {name=CW22 m=1 value=3f}
C {devices/lab_pin.sym} 4400 1170 0 0 {name=l271 lab=vcm_on4}
C {devices/lab_pin.sym} 4400 1230 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 4600 1200 0 0 {name=CW23 m=1 value=3f}
C {devices/lab_pin.sym} 4600 1170 0 0 {name=l273 lab=vcm_on3}
C {devices/lab_pin.sym} 4600 1230 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 4800 1200 0 0 {name=CW24 m=1 value=3f}
C {devices/lab_pin.sym} 4800 1170 0 0 {name=l275 lab=vcm_on2}
C {devices/lab_pin.sym} 4800 1230 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 5000 1200 0 0 {name=CW25 m=1 value=3f}
C {devices/lab_pin.sym} 5000 1170 0 0 {name=l277 lab=vcm_on1}
C {devices/lab_pin.sym} 5000 1230 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 5200 1200 0 0 {name=CW26 m=1 value=3f}
C {devices/lab_pin.sym} 5200 1170 0 0 {name=l279 lab=vcm_on0}
C {devices/lab_pin.sym} 5200 1230 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 5400 1200 0 0 {name=CW27 m=1 value=3f}
C {devices/lab_pin.sym} 5400 1170 0 0 {name=l281 lab=vcm_off8}
C {devices/lab_pin.sym} 5400 1230 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 5600 1200 0 0 {name=CW28 m=1 value=3f}
C {devices/lab_pin.sym} 5600 1170 0 0 {name=l283 lab=vcm_off7}
C {devices/lab_pin.sym} 5600 1230 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 5800 1200 0 0 {name=CW29 m=1 value=3f}
C {devices/lab_pin.sym} 5800 1170 0 0 {name=l285 lab=vcm_off6}
C {devices/lab_pin.sym} 5800 1230 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 6000 1200 0 0 {name=CW30 m=1 value=3f}
C {devices/lab_pin.sym} 6000 1170 0 0 {name=l287 lab=vcm_off5}
C {devices/lab_pin.sym} 6000 1230 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 6200 1200 0 0 {name=CW31 m=1 value=3f}
C {devices/lab_pin.sym} 6200 1170 0 0 {name=l289 lab=vcm_off4}
C {devices/lab_pin.sym} 6200 1230 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 6400 1200 0 0 {name=CW32 m=1 value=3f}
C {devices/lab_pin.sym} 6400 1170 0 0 {name=l291 lab=vcm_off3}
C {devices/lab_pin.sym} 6400 1230 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 6600 1200 0 0 {name=CW33 m=1 value=3f}
C {devices/lab_pin.sym} 6600 1170 0 0 {name=l293 lab=vcm_off2}
C {devices/lab_pin.sym} 6600 1230 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 6800 1200 0 0 {name=CW34 m=1 value=3f}
C {devices/lab_pin.sym} 6800 1170 0 0 {name=l295 lab=vcm_off1}
C {devices/lab_pin.sym} 6800 1230 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 7000 1200 0 0 {name=CW35 m=1 value=3f}
C {devices/lab_pin.sym} 7000 1170 0 0 {name=l297 lab=vcm_off0}
C {devices/lab_pin.sym} 7000 1230 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 7200 1200 0 0 {name=CW36 m=1 value=10f}
C {devices/lab_pin.sym} 7200 1170 0 0 {name=l299 lab=hold}
C {devices/lab_pin.sym} 7200 1230 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 7400 1200 0 0 {name=CW37 m=1 value=5f}
C {devices/lab_pin.sym} 7400 1170 0 0 {name=l301 lab=hold_b}
C {devices/lab_pin.sym} 7400 1230 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 7600 1200 0 0 {name=CW38 m=1 value=5f}
C {devices/lab_pin.sym} 7600 1170 0 0 {name=l303 lab=sample_top}
C {devices/lab_pin.sym} 7600 1230 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 7800 1200 0 0 {name=CW39 m=1 value=5f}
C {devices/lab_pin.sym} 7800 1170 0 0 {name=l305 lab=sample_top_b}
C {devices/lab_pin.sym} 7800 1230 0 0 {name=l306 lab=vss}
T {Wire estimates to the drawn array} 0 1120 0 0 0.2 0.2 {}
