SAR ADC offset at zero input

.include converter_rig.spice
.include ../spice/sar_logic_cosim.spice

* draw device mismatch
.param mc_mm_switch=1

* calibrate between two zero-input conversions
* Enable falls during the second conversion and calibrate rises after it, so
* the search starts once the logic's power-up count has run out (at 2000 ns)
* and ends at 3188 ns. Enable returns for one more conversion.
.param pause_from=1300n pause_to=3300n calibrate_at=1650n

* zero input, with a full-scale tone during the search
* The tone ends at a zero crossing at 3300 ns, before the last conversion
* tracks.
.param tone_from=1650n tone_to=3300n
binput_p input_p 0 v={vcm} + (time > {tone_from} && time < {tone_to} ? 0.6*sin(6.283185307e6*(time - {tone_to})) : 0)
binput_n input_n 0 v={vcm} - (time > {tone_from} && time < {tone_to} ? 0.6*sin(6.283185307e6*(time - {tone_to})) : 0)
rinput_p input_p vin_p 100
rinput_n input_n vin_n 100

.csparam half={vdd/2}

* solve with KLU
.option klu

* run a warm-up and one conversion, calibrate, and convert once more
* The largest step is given apart from the print step, because ngspice
* derives its smallest step and breakpoint spacing from it, and a 0.05 ns
* print step alone made the run stall at a clock edge.
.save v(vin_p) v(vin_n) v(valid) v(calibrated) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.tran 1n 3950n 0 1n
.control
run

* read the trim code after the search
meas tran calibrated_at when v(calibrated)=$&half rise=1
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran bit_level find v(trim{$bit}) at=3900n
  if bit_level > half
    let trim_code = trim_code + 2^$bit
  end
end
echo "trim_code = $&trim_code"
wrdata codes.txt v(vin_p) v(vin_n) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* stop before batch mode runs the deck again
quit
.endc

.end
