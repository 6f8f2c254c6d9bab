Atrivo input switch on-resistance against voltage and the Cs1 unit capacitance, for the model
.include ip/int1.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vx x 0 0.6

* DUT
* The switch sees x on one side and x - 1 mV on the other; the unit MIM is read at 1 MHz.
Vvin x avin 1m
XSVIN avin x vdd 0 vdd 0 sw_vin
Vc ctop 0 dc 0 ac 1
XCS ctop 0 cunit1

* ANALYSIS
.control
set num_threads=1
dc Vx 0.35 0.85 0.125
let ron = 1m/abs(i(vvin))
let k = 0
while k < 5
  let r = ron[k]
  echo "ron_vin_$&k = $&r"
  let k = k + 1
end
ac lin 1 1meg 1meg
let cs1 = abs(i(vc))/(2*pi*1e6)
let cs1_pf = cs1*1e12
echo "cs1_pf = $&cs1_pf"
.endc
.end
