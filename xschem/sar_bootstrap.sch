v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped input switch} -400 -700 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=sample}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=boost}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=bot8}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=bot7}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=bot6}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=bot5}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=bot4}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=bot3}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=bot2}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=bot1}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=bot0}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=botd}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 lab=sample_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=sample}
C {devices/lab_pin.sym} 20 0 0 0 {name=l19 lab=vss}
T {Drives one pulldown gate} 40 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l21 lab=sample_b}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 lab=sample}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l23 lab=vdd}
T {Twice the nfet, same edges} 40 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MLS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l201 lab=boost_b}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l202 lab=sample}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l203 lab=vdd}
T {Turns MRST on as fast as MOFFL pulls the gate down} 340 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MLK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l205 lab=hold_mid}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l206 lab=boosting}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l207 lab=vdd}
T {Holds MRST on through the track start} 340 -470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MLB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l208 lab=hold_mid}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l209 lab=boost_b}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l210 lab=boost}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l211 lab=vdd}
T {Same as MLK, opens as boost rises} 340 -320 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MLC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l212 lab=boost_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l213 lab=clear_low}
C {devices/lab_pin.sym} 280 0 0 0 {name=l214 lab=boost}
C {devices/lab_pin.sym} 320 0 0 0 {name=l215 lab=vss}
T {Ends the reset when boost rises} 340 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l216 lab=clear_low}
C {devices/lab_pin.sym} 320 180 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 280 150 0 0 {name=l218 lab=sample}
C {devices/lab_pin.sym} 320 150 0 0 {name=l219 lab=vss}
T {Lets boost act only while sample is high} 340 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MKN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l220 lab=boost_b}
C {devices/lab_pin.sym} 620 180 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 580 150 0 0 {name=l222 lab=boosting}
C {devices/lab_pin.sym} 620 150 0 0 {name=l223 lab=vss}
T {Weak, holds the reset off from the boost fall to the sample fall, MLS overrides it} 640 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MQP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l225 lab=boosting}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l226 lab=boost_b}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l227 lab=vdd}
T {Twice the nfet, same edges} 640 -470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MQN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l228 lab=boosting}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l230 lab=boost_b}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l231 lab=vss}
T {Drives MINN and the keepers} 640 -320 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l32 lab=ctop}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l33 lab=cbot}
T {About six times the gate load, keeps 0.8 vdd on the gate} 740 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MCHG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l35 lab=ctop}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l36 lab=gate}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l37 lab=ctop}
T {Recharges CB well within the 375 ns hold} 940 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRST L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l38 lab=cbot}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l40 lab=boost_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l41 lab=vss}
T {Holds cbot near ground while CB shares charge} 940 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MTOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l42 lab=ctop}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l43 lab=gate}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l44 lab=pg}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l45 lab=ctop}
T {Small, so CB shares charge slowly into the gate} 1240 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MPU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l46 lab=ctop}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l48 lab=gate}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l49 lab=ctop}
T {Only charges pg} 1540 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MKICK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l51 lab=cbot}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l52 lab=sample}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l53 lab=vss}
T {Long, so CB shares charge slowly and cbot stays near ground} 1540 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MFOL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l54 lab=pg}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l55 lab=cbot}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l56 lab=gate}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l57 lab=cbot}
T {Holds pg at vin while boosted} 1840 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=MOFFH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l58 lab=gate}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l59 lab=off_mid}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l61 lab=vss}
T {Stacked, keeps MOFFL within vdd} 2140 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MOFFL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l62 lab=off_mid}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l64 lab=sample_b}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l65 lab=vss}
T {Gate off in about 1 ns, held low through the hold} 2140 -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 150 0 0 {name=MINN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l66 lab=vin}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l67 lab=cbot}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l68 lab=boosting}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l69 lab=vss}
T {Low threshold, passes the lower half of vin} 2440 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=MINP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l70 lab=vin}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l71 lab=cbot}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l72 lab=boost_b}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l73 lab=vdd}
T {Low threshold pair, conducts mid-range at ss_cold} 2440 -170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS8 L=0.15 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l74 lab=bot8}
C {devices/lab_pin.sym} 20 330 0 0 {name=l75 lab=vin}
C {devices/lab_pin.sym} -20 300 0 0 {name=l76 lab=gate}
C {devices/lab_pin.sym} 20 300 0 0 {name=l77 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS7 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l78 lab=bot7}
C {devices/lab_pin.sym} 320 330 0 0 {name=l79 lab=vin}
C {devices/lab_pin.sym} 280 300 0 0 {name=l80 lab=gate}
C {devices/lab_pin.sym} 320 300 0 0 {name=l81 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS6 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l82 lab=bot6}
C {devices/lab_pin.sym} 620 330 0 0 {name=l83 lab=vin}
C {devices/lab_pin.sym} 580 300 0 0 {name=l84 lab=gate}
C {devices/lab_pin.sym} 620 300 0 0 {name=l85 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS5 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l86 lab=bot5}
C {devices/lab_pin.sym} 920 330 0 0 {name=l87 lab=vin}
C {devices/lab_pin.sym} 880 300 0 0 {name=l88 lab=gate}
C {devices/lab_pin.sym} 920 300 0 0 {name=l89 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l90 lab=bot4}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l91 lab=vin}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l92 lab=gate}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l93 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MS3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l94 lab=bot3}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l95 lab=vin}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l96 lab=gate}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l97 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l98 lab=bot2}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l99 lab=vin}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l100 lab=gate}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l101 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l102 lab=bot1}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l103 lab=vin}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l104 lab=gate}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l105 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l106 lab=bot0}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l107 lab=vin}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l108 lab=gate}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l109 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MSd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l110 lab=botd}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l111 lab=vin}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l112 lab=gate}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l113 lab=cbot}
T {Input switches: widths follow the group with a 0.42 um floor, 2 um fingers. Bodies sit at cbot in an isolated p-well, so the boosted gate never has more than the CB voltage against its body} 0 380 0 0 0 0.2 0.2 {}
T {Wire estimates until layout} 0 500 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW0 m=1 value=8f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l114 lab=gate}
C {devices/lab_pin.sym} 0 630 0 0 {name=l115 lab=vss}
C {devices/capa.sym} 150 600 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 150 570 0 0 {name=l116 lab=ctop}
C {devices/lab_pin.sym} 150 630 0 0 {name=l117 lab=vss}
C {devices/capa.sym} 300 600 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 300 570 0 0 {name=l118 lab=cbot}
C {devices/lab_pin.sym} 300 630 0 0 {name=l119 lab=vss}
C {devices/capa.sym} 450 600 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 450 570 0 0 {name=l120 lab=pg}
C {devices/lab_pin.sym} 450 630 0 0 {name=l121 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l122 lab=vin}
C {devices/lab_pin.sym} 600 630 0 0 {name=l123 lab=vss}
C {devices/capa.sym} 750 600 0 0 {name=CW5 m=1 value=4f}
C {devices/lab_pin.sym} 750 570 0 0 {name=l124 lab=bot8}
C {devices/lab_pin.sym} 750 630 0 0 {name=l125 lab=vss}
C {devices/capa.sym} 900 600 0 0 {name=CW6 m=1 value=3f}
C {devices/lab_pin.sym} 900 570 0 0 {name=l126 lab=bot7}
C {devices/lab_pin.sym} 900 630 0 0 {name=l127 lab=vss}
C {devices/capa.sym} 1050 600 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 1050 570 0 0 {name=l128 lab=bot6}
C {devices/lab_pin.sym} 1050 630 0 0 {name=l129 lab=vss}
C {devices/capa.sym} 1200 600 0 0 {name=CW8 m=1 value=2f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l130 lab=bot5}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l131 lab=vss}
C {devices/capa.sym} 1350 600 0 0 {name=CW9 m=1 value=1f}
C {devices/lab_pin.sym} 1350 570 0 0 {name=l132 lab=bot4}
C {devices/lab_pin.sym} 1350 630 0 0 {name=l133 lab=vss}
C {devices/capa.sym} 1500 600 0 0 {name=CW10 m=1 value=1f}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l134 lab=bot3}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l135 lab=vss}
C {devices/capa.sym} 1650 600 0 0 {name=CW11 m=1 value=1f}
C {devices/lab_pin.sym} 1650 570 0 0 {name=l136 lab=bot2}
C {devices/lab_pin.sym} 1650 630 0 0 {name=l137 lab=vss}
C {devices/capa.sym} 1800 600 0 0 {name=CW12 m=1 value=1f}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l138 lab=bot1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l139 lab=vss}
C {devices/capa.sym} 1950 600 0 0 {name=CW13 m=1 value=1f}
C {devices/lab_pin.sym} 1950 570 0 0 {name=l140 lab=bot0}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l141 lab=vss}
C {devices/capa.sym} 2100 600 0 0 {name=CW14 m=1 value=1f}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l142 lab=botd}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l143 lab=vss}
C {devices/capa.sym} 2250 600 0 0 {name=CW15 m=1 value=2f}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l144 lab=sample}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l145 lab=vss}
C {devices/capa.sym} 2400 600 0 0 {name=CW16 m=1 value=2f}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l146 lab=boost}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l147 lab=vss}
C {devices/capa.sym} 2550 600 0 0 {name=CW17 m=1 value=1f}
C {devices/lab_pin.sym} 2550 570 0 0 {name=l148 lab=sample_b}
C {devices/lab_pin.sym} 2550 630 0 0 {name=l149 lab=vss}
C {devices/capa.sym} 2700 600 0 0 {name=CW18 m=1 value=2f}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l150 lab=boost_b}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l151 lab=vss}
C {devices/capa.sym} 2850 600 0 0 {name=CW19 m=1 value=1f}
C {devices/lab_pin.sym} 2850 570 0 0 {name=l152 lab=boosting}
C {devices/lab_pin.sym} 2850 630 0 0 {name=l153 lab=vss}
