Atrivo comparator input offset, untrimmed: trip point bisected at 16 MHz after a low and after a high decision
.include ip/comparator.sp
.include ip/dacdrv.sp

.param tclk=62.5n vpreset=0.2 vup=0 vdown=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50

* INPUTS
* Four cycles a run, each level set 10 ns into the reset: -vpreset, vup, +vpreset, vdown.
* The preset fixes the decision held in the SR latch before each trial.
Vip ip_src 0 pwl(0 {vdd/2 - vpreset/2} {tclk+10n} {vdd/2 - vpreset/2} {tclk+10.1n} {vdd/2 + vup/2}
+ {2*tclk+10n} {vdd/2 + vup/2} {2*tclk+10.1n} {vdd/2 + vpreset/2} {3*tclk+10n} {vdd/2 + vpreset/2}
+ {3*tclk+10.1n} {vdd/2 + vdown/2})
Vin in_src 0 pwl(0 {vdd/2 + vpreset/2} {tclk+10n} {vdd/2 + vpreset/2} {tclk+10.1n} {vdd/2 - vup/2}
+ {2*tclk+10n} {vdd/2 - vup/2} {2*tclk+10.1n} {vdd/2 - vpreset/2} {3*tclk+10n} {vdd/2 - vpreset/2}
+ {3*tclk+10.1n} {vdd/2 - vdown/2})
Rip ip_src inp 50
Rin in_src inn 50
Vp2d p2d 0 0

* DUT
XCMP inp inn clk q qb vdd 0 comparator

* LOAD
* x2 keeps about 0.2 pF on each input; q carries 50 fF and the DAC driver
Cinp inp 0 0.2p
Cinn inn 0 0.2p
Cq q 0 50f
XDAC q qb p2d dp dpb dn dnb vdd 0 dacdrv

* ANALYSIS
.control
set num_threads=1
save v(vdd) v(q)

* BISECTION
* Twelve halvings of +-64 mV leave each trip point within 16 uV. Every run keeps its
* mismatch draw across alterparam and reset.
set up_low = -0.064
set up_high = 0.064
set down_low = -0.064
set down_high = 0.064
repeat 12
  let up_mid = (($up_low) + ($up_high))/2
  let down_mid = (($down_low) + ($down_high))/2
  set up_mid = "$&up_mid"
  set down_mid = "$&down_mid"
  alterparam vup = $up_mid
  alterparam vdown = $down_mid
  reset
  tran 1n 250n
  let half = v(vdd)[0]/2
  meas tran q_up find v(q) at=122n
  meas tran q_down find v(q) at=247n
  if q_up > half
    set up_high = $up_mid
  else
    set up_low = $up_mid
  end
  if q_down > half
    set down_high = $down_mid
  else
    set down_low = $down_mid
  end
end

* RESULT
* A trip point outside the range leaves its bracket on an end, and then no figure is printed.
let trip_up = (($up_low) + ($up_high))/2
let trip_down = (($down_low) + ($down_high))/2
let inside = (($up_low) gt -0.064) * (($up_high) lt 0.064) * (($down_low) gt -0.064) * (($down_high) lt 0.064)
let offset_mv = 1e3*(trip_up + trip_down)/2
let hysteresis_mv = 1e3*(trip_up - trip_down)
if inside
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "trip point outside +-64 mV: up $up_low to $up_high, down $down_low to $down_high"
end
.endc
.end
