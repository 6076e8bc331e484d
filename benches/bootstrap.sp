* bootstrapped input switch tracking
.include ../build/xschem/sar_bootstrap.spice
.include ../spice/sar_dac.spice

* feed the rails through their source impedances
vmain vmain_src 0 {vdd}
rmain vmain_src vdd 0.5
vcell vdd vdd_boot 0
vref vref_src 0 {vref}
rref vref_src vref 10
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* step the input to 0 V, 0.6 V and 1.2 V, with a 10 mV step 60 ns into each track
vin vin_src 0 pwl(0 10m 80n 10m 80.2n 0 505n 0 505.5n 0.61 580n 0.61 580.2n 0.6
+ 1005n 0.6 1005.5n 1.19 1080n 1.19 1080.2n 1.2)
rin vin_src vin 100

* track 125 ns from 20 ns, boost one cycle later
* close the top plate before the plates leave vcm, open it 1 ns first
vsample sample_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 124.5n 500n)
rsample sample_src sample_in 50
xsample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__clkbuf_4
vboost boost_src 0 pulse(0 {vdd} 51.25n 0.5n 0.5n 93.25n 500n)
rboost boost_src boost_in 50
xboost boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__clkbuf_4
vtop top_src 0 pulse(0 {vdd} 16n 0.5n 0.5n 127.5n 500n)
rtop top_src top_in 50
xtop top_in 0 0 vdd vdd sample_top sky130_fd_sc_hd__clkbuf_4

* park the plates at vcm outside the track
vhold hold_src 0 pulse({vdd} 0 18n 0.5n 0.5n 129.5n 500n)
rhold hold_src hold_in 50
xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__clkbuf_4

* load the cell with one array in sample mode
xboot vin sample boost bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vdd_boot 0 sar_bootstrap

* sense the capacitor 8 current
vsense8 bot8 array8 0

xcdac top array8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hold sample_top vref vcm vdd 0 sar_dac

* save only the measured nodes
.save v(vin) v(top) v(sample) v(boost) v(vdd_boot) i(vcell) i(vsense8)
+ v(bot8) v(bot7) v(bot6) v(bot5) v(bot4) v(bot3) v(bot2) v(bot1) v(bot0) v(botd)
+ v(xboot.gate) v(xboot.ctop) v(xboot.cbot) v(xboot.pg) v(xboot.off_mid) v(xboot.sample_b) v(xboot.boost_b)
+ v(xboot.boosting) v(xboot.hold_mid) v(xboot.clear_low)

* use gear integration, because trapezoidal ringing on the kit buffer edges
* reads as up to 0.2 V of false oxide stress at ff_hot
.option method=gear klu

.control
echo "running 3 conversions"
tran 0.5n 1520n

* read the residual at the end of each track
echo "measuring track error"
let track_error = 0
compose track_end values 144n 644n 1144n
foreach plate bot8 bot0
  let plate_error = v(vin) - v($plate)
  let k = 0
  while k lt 3
    let at_time = track_end[k]
    meas tran residual find plate_error at=$&at_time
    if abs(residual) gt track_error
      let track_error = abs(residual)
    end
    let k = k + 1
  end
end
let track_error_mv = track_error*1e3

* fit the bot8 switch resistance over the boosted track by least squares and
* multiply by capacitor 8, taken from its charge over the first track
echo "measuring tracking time constant"
let tau = 0
let array_tau = 0
compose step_time values 80n 580n 1080n
let step_size = vector(3)
let step_size[0] = 10m
let step_size[1] = 10m
let step_size[2] = -10m
let switch_drop = v(vin) - v(bot8)
let drop_current = switch_drop*i(vsense8)
let current_squared = i(vsense8)*i(vsense8)
let plate_voltage = v(bot8) - v(top)
meas tran charge8 integ i(vsense8) from=19n to=144n
meas tran plate_start find plate_voltage at=19n
meas tran plate_end find plate_voltage at=144n
let capacitance8 = charge8/(plate_end - plate_start)
let k = 0
while k lt 3
  let at_time = track_end[k]
  let from_time = track_end[k] - 90n
  let step_at = step_time[k]
  meas tran drop_current_sum integ drop_current from=$&from_time to=$&at_time
  meas tran current_squared_sum integ current_squared from=$&from_time to=$&at_time
  let switch_tau = drop_current_sum/current_squared_sum*capacitance8
  if switch_tau gt tau
    let tau = switch_tau
  end

  * time the plate itself, source and top switch included
  meas tran final find v(bot8) at=$&at_time
  let residual8 = v(bot8) - final
  let level1 = step_size[k]*exp(-1)
  let level3 = step_size[k]*exp(-3)
  meas tran t1 when residual8=$&level1 td=$&step_at
  meas tran t3 when residual8=$&level3 td=$&step_at
  if (t3 - t1)/2 gt array_tau
    let array_tau = (t3 - t1)/2
  end
  let k = k + 1
end
let tau_ns = tau*1e9
let array_tau_ns = array_tau*1e9
let capacitance8_pf = capacitance8*1e12

* read the boosted gate drive late in each track
let drive = 10
let gate_vin = v(xboot.gate) - v(vin)
let k = 0
while k lt 3
  let at_time = track_end[k]
  meas tran overdrive find gate_vin at=$&at_time
  if overdrive lt drive
    let drive = overdrive
  end
  let k = k + 1
end
let gate_drive_v = drive

* find the largest gate to source, drain or body voltage of every device in the cell
echo "measuring gate-oxide stress"
let stress = 0
foreach node xboot.ctop vdd_boot xboot.pg xboot.cbot vin bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
  let peak = vecmax(abs(v(xboot.gate) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.sample_b vdd_boot xboot.pg xboot.cbot
  let peak = vecmax(abs(v(sample) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.boost_b vdd_boot vin xboot.cbot
  let peak = vecmax(abs(v(boost) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.cbot vin vdd_boot
  let peak = vecmax(abs(v(xboot.boost_b) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.gate xboot.ctop
  let peak = vecmax(abs(v(xboot.pg) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.gate xboot.off_mid
  let peak = vecmax(abs(v(vdd_boot) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node xboot.off_mid
  let peak = vecmax(abs(v(xboot.sample_b) - v($node)))
  if peak gt stress
    let stress = peak
  end
end
foreach node sample boost xboot.sample_b xboot.boost_b vdd_boot
  let peak = vecmax(abs(v($node)))
  if peak gt stress
    let stress = peak
  end
end
let stress_v = stress

* find the same for the pairs of the reset latch not listed above
let latch_stress = 0
foreach node xboot.boost_b xboot.hold_mid vin xboot.cbot vdd_boot
  let peak = vecmax(abs(v(xboot.boosting) - v($node)))
  if peak gt latch_stress
    let latch_stress = peak
  end
end
foreach node xboot.hold_mid xboot.clear_low
  let peak = vecmax(abs(v(boost) - v($node)))
  if peak gt latch_stress
    let latch_stress = peak
  end
end
foreach node xboot.boost_b xboot.clear_low
  let peak = vecmax(abs(v(sample) - v($node)))
  if peak gt latch_stress
    let latch_stress = peak
  end
end
foreach node xboot.boosting
  let peak = vecmax(abs(v($node)))
  if peak gt latch_stress
    let latch_stress = peak
  end
end
let latch_stress_v = latch_stress

* average the supply power over the three conversions
echo "measuring power"
let supply_power = v(vdd_boot)*i(vcell)
meas tran power_avg avg supply_power from=20n to=1520n
let bootstrap_uw = power_avg*1e6

* print the figures
echo "track_error_mv = $&track_error_mv"
echo "tau_ns = $&tau_ns"
echo "array_tau_ns = $&array_tau_ns"
echo "capacitance8_pf = $&capacitance8_pf"
echo "gate_drive_v = $&gate_drive_v"
echo "stress_v = $&stress_v"
echo "latch_stress_v = $&latch_stress_v"
echo "bootstrap_uw = $&bootstrap_uw"

* stop before batch mode runs the deck again
quit
.endc

.end
