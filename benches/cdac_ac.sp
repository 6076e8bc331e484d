CDAC capacitor ratios of the extracted array

.include ../build/xschem/sar_cdac.spice

* hold supplies, plates and gates at their DC levels
Vsupply vdd 0 {vdd}
Vreference vref 0 {vref}
Vcommon vcm 0 {vcm}
Vtop top 0 {vcm}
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

* place the array with every switch off
Xdut top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
+ vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 vdd vref vcm vdd 0 sar_cdac

.save i(vtop)

.control
* measure each capacitor into the top plate
* Only the current that reaches the top plate's source counts, so coupling to the other plates,
* the rails and the top-plate switch stays out of every value and out of the total.
set values = ( )
foreach plate 8 7 6 5 4 3 2 1 0 d
  alter vbot{$plate} acmag = 1
  ac lin 1 1meg 1meg
  let value = 1e15*abs(imag(i(vtop)))/(2*pi*1meg)
  set values = ( $values "$&value" )
  alter vbot{$plate} acmag = 0
  echo "cap{$plate}_ff = $&value"
end

* sum the nine capacitors and the dummy
let total = 0
foreach value $values
  let total = total + $value
end

* compare each share with its binary weight
let ratio_error_lsb = 0
let weight = 256
let plate = 8
foreach value $values
  if plate >= 0
    let error = abs(512*$value/total - weight)
    echo "error{$&plate}_lsb = $&error"
    if error > ratio_error_lsb
      let ratio_error_lsb = error
    end
  end
  let weight = weight/2
  let plate = plate - 1
end
let unit_ff = total/512
echo "total_ff = $&total"
echo "unit_ff = $&unit_ff"
echo "ratio_error_lsb = $&ratio_error_lsb"

quit
.endc

.end
