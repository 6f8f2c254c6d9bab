Atrivo OTA1 DC gain: a staircase walks x1 over +-0.6 V with clocks and CMFB running
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/scint.sp

* Each p2 moves x1 by a1 (u - v) FS = 0.125 V with u = 0: four settling cycles with D
* alternating, five with D = 1 (down to -0.625 V), ten with D = 0 (up to +0.625 V).
.param tclk=62.5n fast=1

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrp vrp_src 0 0.85
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.35
Rrn vrn_src vrefn 50
Vip vip_src 0 0.6
Rip vip_src vinp 50
Vim vim_src 0 0.6
Rim vim_src vinn 50
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
* D changes in mid-p1, a quarter period before the p2 that uses it
Vd d_src 0 pwl(0 {vdd} {0.75*tclk} {vdd} {0.75*tclk+100p} 0 {1.75*tclk} 0 {1.75*tclk+100p} {vdd}
+ {2.75*tclk} {vdd} {2.75*tclk+100p} 0 {3.75*tclk} 0 {3.75*tclk+100p} {vdd}
+ {8.75*tclk} {vdd} {8.75*tclk+100p} 0)
Rd d_src d 1k
Vdb db_src 0 pwl(0 0 {0.75*tclk} 0 {0.75*tclk+100p} {vdd} {1.75*tclk} {vdd} {1.75*tclk+100p} 0
+ {2.75*tclk} 0 {2.75*tclk+100p} {vdd} {3.75*tclk} {vdd} {3.75*tclk+100p} 0
+ {8.75*tclk} 0 {8.75*tclk+100p} {vdd})
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(sum1p) v(sum1n)
let gain_fast = 0
let gain_slow = 0
let pass = 0
let ok = 1
while pass < 2
  if pass = 0
    tran 0.1n 1.23u
    let period = 62.5n
  else
    alterparam tclk=500n
    alterparam fast=0
    reset
    tran 0.5n 9.8u
    let period = 500n
  end
  let x1 = v(x1p) - v(x1n)
  let vi = v(sum1n) - v(sum1p)
  let lowest = 1e6
  let cycle = 9
  let tsample = 8.5*period - 0.5n
  meas tran xprev find x1 at=$&tsample
  meas tran iprev find vi at=$&tsample
  let x1_bottom = xprev
  while cycle < 19
    let tsample = (cycle + 0.5)*period - 0.5n
    meas tran xnow find x1 at=$&tsample
    meas tran inow find vi at=$&tsample
    * a step counts if it overlaps the +-0.5 V output range
    if (xnow > -0.5) & (xprev < 0.5)
      let step_gain = (xnow - xprev)/(inow - iprev)
      echo "step $&cycle: x1 $&xprev to $&xnow V, gain $&step_gain"
      if step_gain < lowest
        let lowest = step_gain
      end
    end
    let xprev = xnow
    let iprev = inow
    let cycle = cycle + 1
  end
  * the staircase must have walked the whole range, else no figure is printed
  let walked = (x1_bottom < -0.5) & (xprev > 0.5) & (lowest > 0) & (lowest < 1e6)
  if walked
    if pass = 0
      let gain_fast = 20*log10(lowest)
    else
      let gain_slow = 20*log10(lowest)
    end
  else
    echo "staircase failed in pass $&pass: x1 from $&x1_bottom to $&xprev V"
    let ok = 0
  end
  let pass = pass + 1
end
if ok
  echo "gain_fast_db = $&gain_fast"
  echo "gain_slow_db = $&gain_slow"
  let gain = gain_fast
  if gain_slow < gain_fast
    let gain = gain_slow
  end
  echo "gain_db = $&gain"
end
.endc
.end
