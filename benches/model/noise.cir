model block run: comparator noise

.include setup.spice
.include comparator_probe.spice

Vsupply vdd 0 {vdd}

* drive the inputs at vcm, with the noise input on inp
Vcommon common 0 {vcm}
Vsignal inp common 0 ac 1
Rinn common inn 1

* clock the comparator into its integrating phase
Vclock clock 0 {vdd}

* hold the first stage's outputs where the second stage takes over
* The drain currents through the holding sources are sensed as voltages,
* so the noise output is the pair's differential drain current noise.
.param hold_level=0.5
Vhold_p di_p 0 {hold_level}
Vhold_n di_n 0 {hold_level}
Hsense_p sense_p 0 Vhold_p 1k
Hsense_n sense_n 0 Vhold_n 1k

Xdut inp inn clock outp outn vdd 0 di_p di_n sar_comparator_probe

.end
