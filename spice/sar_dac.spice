* One side of the CDAC

.subckt sar_dac top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0
+ hold sample_top vref vcm vdd vss

* break-before-make gates
xcontrol ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 hold sample_top
+ ref_gate8 ref_gate7 ref_gate6 ref_gate5 ref_gate4 ref_gate3 ref_gate2 ref_gate1 ref_gate0
+ gnd_gate8 gnd_gate7 gnd_gate6 gnd_gate5 gnd_gate4 gnd_gate3 gnd_gate2 gnd_gate1 gnd_gate0
+ vcm_on8 vcm_on7 vcm_on6 vcm_on5 vcm_on4 vcm_on3 vcm_on2 vcm_on1 vcm_on0
+ vcm_off8 vcm_off7 vcm_off6 vcm_off5 vcm_off4 vcm_off3 vcm_off2 vcm_off1 vcm_off0
+ hold_b sample_top_b vdd vss sar_cdac_control

* capacitor array and drivers
xarray top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ ref_gate8 ref_gate7 ref_gate6 ref_gate5 ref_gate4 ref_gate3 ref_gate2 ref_gate1 ref_gate0
+ gnd_gate8 gnd_gate7 gnd_gate6 gnd_gate5 gnd_gate4 gnd_gate3 gnd_gate2 gnd_gate1 gnd_gate0
+ vcm_on8 vcm_on7 vcm_on6 vcm_on5 vcm_on4 vcm_on3 vcm_on2 vcm_on1 vcm_on0
+ vcm_off8 vcm_off7 vcm_off6 vcm_off5 vcm_off4 vcm_off3 vcm_off2 vcm_off1 vcm_off0
+ hold hold_b sample_top sample_top_b vref vcm vdd vss sar_cdac

* decouple VREF
* Six 30 um units give 11 pF, which holds the capacitor 8 step. The kit's MIM
* device allows at most 30 um a side.
xdecouple1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xdecouple2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xdecouple3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xdecouple4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xdecouple5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xdecouple6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1

* estimate wires to the rails
cw_vcm vcm vss 30f
cw_vref vref vss 30f

.ends sar_dac
