model block runs

.control
set wr_singlescale
set wr_vecnames

* measure every capacitor of both arrays
echo "progress: capacitors"
source cdac.cir
foreach plate 8 7 6 5 4 3 2 1 0 d
  alter vbot{$plate} acmag = 1
  ac lin 1 1meg 1meg
  let value_p = 1e15*abs(imag(i(vtop_p)))/(2*pi*1meg)
  let value_n = 1e15*abs(imag(i(vtop_n)))/(2*pi*1meg)
  echo "parameter cap_p{$plate} $&value_p"
  echo "parameter cap_n{$plate} $&value_n"
  alter vbot{$plate} acmag = 0
  destroy all
end

* measure each top plate's whole capacitance
foreach side p n
  alter vtop_{$side} acmag = 1
  ac lin 1 1meg 1meg
  let value = 1e15*abs(imag(i(vtop_{$side})))/(2*pi*1meg)
  echo "parameter top_{$side} $&value"
  alter vtop_{$side} acmag = 0
  destroy all
end

* take the second stage's threshold with the first stage held there
echo "progress: comparator noise"
source noise.cir
op
let threshold = @m.xdut.xmin1.msky130_fd_pr__nfet_01v8[vth]
set threshold = "$&threshold"
destroy all
repeat 3
  alterparam hold_level = $threshold
  reset
  op
  let threshold = @m.xdut.xmin1.msky130_fd_pr__nfet_01v8[vth]
  set threshold = "$&threshold"
  destroy all
end
echo "parameter threshold $threshold"

* take the input-referred density at that bias
noise v(sense_p, sense_n) vsignal dec 20 1k 100g
setplot noise1
wrdata noise.txt inoise_spectrum
destroy all

* find the comparator offset by bisection
echo "progress: comparator offset"
source comparator.cir
set low = -0.02
set high = 0.02
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam level = $middle
  reset
  tran 0.05n 33n 0 0.2n
  meas tran out_p find v(outp) at=32.9n
  meas tran out_n find v(outn) at=32.9n
  if out_p > out_n
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let offset = ($low + $high)/2
set offset = "$&offset"
echo "parameter offset $offset"

* time the decision at three input levels
echo "progress: comparator delay"
foreach above 1.2e-3 12e-3 120e-3
  let level = $offset + $above
  alterparam level = $&level
  reset
  tran 0.05n 33n 0 0.2n
  meas tran clock_at when v(clock)=@HALF@ rise=1
  meas tran decision_at when v(outp)=@HALF@ rise=1
  meas tran ready_at when v(ready)=@HALF@ rise=1
  meas tran integrated_at when v(xdut.di_p)=$threshold rise=1
  let decision_ns = (decision_at - clock_at)*1e9
  let ready_ns = (ready_at - decision_at)*1e9
  let integration_ns = (integrated_at - clock_at)*1e9
  echo "delay $above $&decision_ns $&ready_ns $&integration_ns"
  destroy all
end

* take the trim's step from its two end codes
echo "progress: trim"
source trim.cir
foreach code 0 63
  alterparam code = $code
  reset
  tran 0.05n 40n 0 0.5n
  let difference = v(top_n) - v(top_p)
  meas tran shift find difference at=39.5n
  echo "trim_shift $code $&shift"
  destroy all
end

* track a tone near Nyquist on both arrays
echo "progress: sampler"
source sampler.cir
tran 0.2n 1110n 0 1n
wrdata sampler.txt v(vin_p) v(vin_n) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpd)
+ v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bnd)
destroy all

* step every capacitor with its driver and the VCM buffer
echo "progress: settling"
source settling.cir
tran 0.1n 300n 0 1n
wrdata settling.txt v(top_p) v(top_n)
destroy all

echo "progress: done"
quit
.endc

.end
