Atrivo OTA1 DC gain: a staircase walks x1 over about +-0.6 V with clocks and CMFB running
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp

* Each p2 moves x1 by a1 (u - v) FS = 0.125 V with u = 0: four settling cycles with D
* alternating, six with D = 1 (down to about -0.7 V), eleven with D = 0 (up to about +0.6 V).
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
+ {9.75*tclk} {vdd} {9.75*tclk+100p} 0)
Rd d_src d 1k
Vdb db_src 0 pwl(0 0 {0.75*tclk} 0 {0.75*tclk+100p} {vdd} {1.75*tclk} {vdd} {1.75*tclk+100p} 0
+ {2.75*tclk} 0 {2.75*tclk+100p} {vdd} {3.75*tclk} {vdd} {3.75*tclk+100p} 0
+ {9.75*tclk} 0 {9.75*tclk+100p} {vdd})
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* DC HOLDS
* The summing nodes and the CMFB control nodes see only capacitors and gates at DC, and the operating
* point fails at ss_cold without a hold. Each is held through 1 GOhm, which passes a few pA against the
* pC that the switches move each cycle: the summing nodes at VCMI, each control node at
* vbref + (output CM - VCMO), the state that its CMFB capacitors settle to. An inductive hold stalls the
* time step.
Rh1p sum1p vcmi 1G
Rh1n sum1n vcmi 1G
Rh2p sum2p vcmi 1G
Rh2n sum2n vcmi 1G
Bc1 c1 0 V = v(ib1) + (v(x1p) + v(x1n))/2 - v(vcmo)
Rc1 xota1.ctrl c1 1G
Bc2 c2 0 V = v(ib2) + (v(x2p) + v(x2n))/2 - v(vcmo)
Rc2 xota2.ctrl c2 1G

* START
* The operating point search starts OTA1 near its working point. From the default start it fails at
* ss_cold with the 18 x IB1 tail, and the nodeset does not move the solution.
.nodeset v(xota1.drain1)=0.42 v(xota1.drain2)=0.42 v(xota1.gate1)=0.42 v(xota1.gate2)=0.42 v(xota1.tail)=0.75

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(sum1p) v(sum1n)
set ok = 1
* Step bounds of 0.5 ns fast and 5 ns slow read the gain within 0.01 dB of 0.1 ns and 0.5 ns
* (tt 43.132 against 43.131 dB, ss_hot 41.196 against 41.203 dB, extracted OTA1) at half the CPU time.
foreach pass 0 1
  if $pass = 0
    tran 0.5n 1.33u
    let period = 62.5n
  else
    alterparam tclk=500n
    alterparam fast=0
    reset
    tran 5n 10.6u
    let period = 500n
  end
  let x1 = v(x1p) - v(x1n)
  let vi = v(sum1n) - v(sum1p)
  let lowest = 1e6
  let cycle = 10
  let tsample = 9.5*period - 0.5n
  meas tran xprev find x1 at=$&tsample
  meas tran iprev find vi at=$&tsample
  let x1_bottom = xprev
  while cycle < 21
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
  * CM levels at the middle of the staircase
  let tmid = 15.5*period - 0.5n
  let sum_cm = (v(sum1p) + v(sum1n))/2
  let out_cm = (v(x1p) + v(x1n))/2
  meas tran sum_cm_mid find sum_cm at=$&tmid
  meas tran out_cm_mid find out_cm at=$&tmid

  * the staircase must have walked the whole range, else no figure is printed
  let walked = 0
  if x1_bottom < -0.5
    if xprev > 0.5
      if lowest < 1e6
        let walked = 1
      end
    end
  end
  if walked = 1
    let gain_pass = 20*log10(lowest)
    if $pass = 0
      set gain_fast = "$&gain_pass"
      echo "sum_cm_fast_v = $&sum_cm_mid"
      echo "out_cm_fast_v = $&out_cm_mid"
    else
      set gain_slow = "$&gain_pass"
      echo "sum_cm_slow_v = $&sum_cm_mid"
      echo "out_cm_slow_v = $&out_cm_mid"
    end
  else
    echo "staircase failed in pass $pass: x1 from $&x1_bottom to $&xprev V"
    set ok = 0
  end
end
if $ok = 1
  echo "gain_fast_db = $gain_fast"
  echo "gain_slow_db = $gain_slow"
  let gain = $gain_fast
  if $gain_slow < $gain_fast
    let gain = $gain_slow
  end
  echo "gain_db = $&gain"
end
.endc
.end
