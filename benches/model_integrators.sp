Atrivo integrators for the model: loop coefficients with sign, OTA1 gain against swing, settling and slew of both OTAs
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp

* Cycle k integrates in p2 from k tclk with D(k) and the VIN sampled in the p1 just before it.
* Cycles 1 to 12 are the coefficient pattern of the coefficients deck. Cycle 13 steps x1 by 2 a1
* (0.25 V) and x2 by about 0.19 V, for settling and slew, which are fitted on the written waveforms.
* Cycles 14 to 20 walk x1 down and cycles 21 to 28 walk it up in steps of a1, over +-0.5 V, for OTA1's
* gain against swing.
*   cycle  1  2  3  4  5  6  7  8  9 10 11 12 13 14-20 21-28
*   v     +1 -1 -1 -1 +1 +1 +1 +1 +1 -1 -1 +1 -1  +1    -1
*   u     +1 -1 -1 -1 +1 +1 +1 +1 +1  0  0  0 +1   0     0
.param tclk=62.5n fast=1

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrp vrp_src 0 0.85
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.35
Rrn vrn_src vrefn 50
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
* VIN changes in mid-p2, before the p1 that samples it
Vip vip_src 0 pwl(0 0.85 {1.25*tclk} 0.85 {1.25*tclk+100p} 0.35 {4.25*tclk} 0.35 {4.25*tclk+100p} 0.85
+ {9.25*tclk} 0.85 {9.25*tclk+100p} 0.6 {12.25*tclk} 0.6 {12.25*tclk+100p} 0.85
+ {13.25*tclk} 0.85 {13.25*tclk+100p} 0.6)
Rip vip_src vinp 50
Vim vim_src 0 pwl(0 0.35 {1.25*tclk} 0.35 {1.25*tclk+100p} 0.85 {4.25*tclk} 0.85 {4.25*tclk+100p} 0.35
+ {9.25*tclk} 0.35 {9.25*tclk+100p} 0.6 {12.25*tclk} 0.6 {12.25*tclk+100p} 0.35
+ {13.25*tclk} 0.35 {13.25*tclk+100p} 0.6)
Rim vim_src vinn 50
* D changes in mid-p1, before the p2 that uses it
Vd d_src 0 pwl(0 {vdd} {1.75*tclk} {vdd} {1.75*tclk+100p} 0 {4.75*tclk} 0 {4.75*tclk+100p} {vdd}
+ {9.75*tclk} {vdd} {9.75*tclk+100p} 0 {11.75*tclk} 0 {11.75*tclk+100p} {vdd}
+ {12.75*tclk} {vdd} {12.75*tclk+100p} 0 {13.75*tclk} 0 {13.75*tclk+100p} {vdd}
+ {20.75*tclk} {vdd} {20.75*tclk+100p} 0)
Rd d_src d 1k
Vdb db_src 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+100p} {vdd} {4.75*tclk} {vdd} {4.75*tclk+100p} 0
+ {9.75*tclk} 0 {9.75*tclk+100p} {vdd} {11.75*tclk} {vdd} {11.75*tclk+100p} 0
+ {12.75*tclk} 0 {12.75*tclk+100p} {vdd} {13.75*tclk} {vdd} {13.75*tclk+100p} 0
+ {20.75*tclk} 0 {20.75*tclk+100p} {vdd})
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* Both integrators start from zero. Their summing nodes and outputs float at DC, so the
* operating point is pinned here, which also lets it converge at ss_cold.
.csparam period={tclk}
.csparam fastmode={fast}

.ic v(sum1p)=0.3 v(sum1n)=0.3 v(sum2p)=0.3 v(sum2n)=0.3
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(sum1p) v(sum1n) v(vrefp) v(vrefn) v(p2) v(vsup)
* 0.5 ns steps read the fast settling tail (1.2 ns at tt) and the coefficients as 0.25 ns steps do. Slow mode
* keeps 2 ns, because 4 ns steps moved the fit of OTA1's gain against swing.
let tstop = 29*period
if fastmode = 1
  tran 0.5n $&tstop
else
  tran 2n $&tstop
end
let fs = v(vrefp) - v(vrefn)
let x1 = (v(x1p) - v(x1n))/fs
let x2 = (v(x2p) - v(x2n))/fs
let vsum1 = v(sum1n) - v(sum1p)
let half = v(vsup)[0]/2
meas tran fs_v find fs at=$&period
echo "fs_v = $&fs_v"

let settle_start_ns = 13e9*period
let settle_end_ns = 1e9*(13.5*period - 0.5n)
echo "settle_end_ns = $&settle_end_ns"

* P2 WIDTH
meas tran p2_rise when v(p2)=$&half rise=3
meas tran p2_fall when v(p2)=$&half fall=1 td=$&p2_rise
let p2_ns = 1e9*(p2_fall - p2_rise)
echo "p2_ns = $&p2_ns"

* STATES BEFORE EACH P2
let state1 = vector(14)
let state2 = vector(14)
let k = 1
while k < 14
  let tsample = k*period - 1n
  meas tran s1 find x1 at=$&tsample
  meas tran s2 find x2 at=$&tsample
  let state1[k] = s1
  let state2[k] = s2
  let k = k + 1
end

let step1 = vector(14)
let step2 = vector(14)
let k = 1
while k < 13
  let step1[k] = state1[k+1] - state1[k]
  let step2[k] = state2[k+1] - state2[k]
  let k = k + 1
end

* COEFFICIENTS
* As in the coefficients deck: g from the x1 steps against x2 in cycles 5 to 8 (u = v), b2 from
* cycles 10 and 11, c2 from the x2 steps less b2 x1, a1 from cycles 10 to 12 less the resonator
let xg = state2[5,8]
let yg = step1[5,8]
let g = -(mean(xg*yg) - mean(xg)*mean(yg))/(mean(xg*xg) - mean(xg)^2)
let b2 = (step2[10] - step2[11])/(state1[10] - state1[11])
let r2 = step2 - b2*state1
let c2 = (mean(r2[2,4]) - mean(r2[5,9]))/2
let up1 = (step1[10] + g*state2[10] + step1[11] + g*state2[11])/2
let dn1 = step1[12] + g*state2[12]
let a1 = (up1 - dn1)/2
echo "a1 = $&a1"
echo "g = $&g"
echo "b2 = $&b2"
echo "c2 = $&c2"

* SETTLING AND SLEW
* Both outputs in volts for the settling fit of the p2 of cycle 13, which starts at 13 tclk
let x1_v = v(x1p) - v(x1n)
let x2_v = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata settle.dat x1_v x2_v
echo "settle_start_ns = $&settle_start_ns"

* OTA1 GAIN AGAINST SWING
* Each staircase step gives the gain over it, dx1/d(summing node), from end-of-p2 samples. The
* steps of cycles 14 to 28 are listed by their mid-point in differential volts.
let tsample = 13.5*period - 0.5n
meas tran xprev find x1 at=$&tsample
meas tran iprev find vsum1 at=$&tsample
let xprev = xprev*fs_v
let cycle = 14
let count = 0
while cycle < 29
  let tsample = (cycle + 0.5)*period - 0.5n
  meas tran xnow find x1 at=$&tsample
  meas tran inow find vsum1 at=$&tsample
  let xnow = xnow*fs_v
  let mid = (xnow + xprev)/2
  let gain = (xnow - xprev)/(inow - iprev)
  echo "gain1_at $&mid $&gain"
  let xprev = xnow
  let iprev = inow
  let cycle = cycle + 1
  let count = count + 1
end
echo "gain1_points = $&count"
.endc
.end
