model block run: CDAC capacitors

.include setup.spice

* hold the plates at their DC levels
Vsupply vdd 0 {vdd}
Vreference vref 0 {vref}
Vcommon vcm 0 {vcm}
Vtop_p top_p 0 {vcm} ac 0
Vtop_n top_n 0 {vcm} ac 0
Vbot8 bot8 0 {vcm} ac 0
Vbot7 bot7 0 {vcm} ac 0
Vbot6 bot6 0 {vcm} ac 0
Vbot5 bot5 0 {vcm} ac 0
Vbot4 bot4 0 {vcm} ac 0
Vbot3 bot3 0 {vcm} ac 0
Vbot2 bot2 0 {vcm} ac 0
Vbot1 bot1 0 {vcm} ac 0
Vbot0 bot0 0 {vcm} ac 0
Vbotd botd 0 {vcm} ac 0

* place both arrays with every switch off
* Each instance draws its own mismatch, and both share the bottom-plate sources.
Xcdac_p top_p bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 vdd vref vcm vdd 0 sar_cdac
Xcdac_n top_n bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 vdd vref vcm vdd 0 sar_cdac

* load the top plates with the comparator in reset and the top-level wires
Vclock clock 0 0
Xcomparator top_n top_p clock outp outn vdd 0 sar_comparator

* load them with the trim as it stands after the hold, at code 32
Xtrim top_p top_n vdd 0 0 0 0 0 0 0 vref vcm vdd 0 sar_offset_trim
Cwire_p top_p 0 20f
Cwire_n top_n 0 20f

.end
