Atrivo loop coefficients a1, g, b2, c2 with sign, read per cycle from the transistor integrators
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
* Cycles 1 to 9 hold u = v, so x1 moves by -g x2 alone: x2 climbs to +0.5 FS and walks down
* to -0.5 FS in cycles 5 to 9. Cycles 10 to 12 hold u = 0 and step x1 by a1 up twice and
* down once.
*   cycle  1  2  3  4  5  6  7  8  9 10 11 12
*   v     +1 -1 -1 -1 +1 +1 +1 +1 +1 -1 -1 +1
*   u     +1 -1 -1 -1 +1 +1 +1 +1 +1  0  0  0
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
+ {9.25*tclk} 0.85 {9.25*tclk+100p} 0.6)
Rip vip_src vinp 50
Vim vim_src 0 pwl(0 0.35 {1.25*tclk} 0.35 {1.25*tclk+100p} 0.85 {4.25*tclk} 0.85 {4.25*tclk+100p} 0.35
+ {9.25*tclk} 0.35 {9.25*tclk+100p} 0.6)
Rim vim_src vinn 50
* D changes in mid-p1, before the p2 that uses it
Vd d_src 0 pwl(0 {vdd} {1.75*tclk} {vdd} {1.75*tclk+100p} 0 {4.75*tclk} 0 {4.75*tclk+100p} {vdd}
+ {9.75*tclk} {vdd} {9.75*tclk+100p} 0 {11.75*tclk} 0 {11.75*tclk+100p} {vdd})
Rd d_src d 1k
Vdb db_src 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+100p} {vdd} {4.75*tclk} {vdd} {4.75*tclk+100p} 0
+ {9.75*tclk} 0 {9.75*tclk+100p} {vdd} {11.75*tclk} {vdd} {11.75*tclk+100p} 0)
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* Both integrators start from zero. Their summing nodes and outputs float at DC, so the
* operating point is pinned here, which also lets it converge at ss_cold.
.ic v(sum1p)=0.3 v(sum1n)=0.3 v(sum2p)=0.3 v(sum2n)=0.3
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn)
tran 0.1n 825n
let fs = v(vrefp) - v(vrefn)
let x1 = (v(x1p) - v(x1n))/fs
let x2 = (v(x2p) - v(x2n))/fs

* STATES BEFORE EACH P2
* state[k] is read 1 ns ahead of the CLK fall that starts the p2 of cycle k
let state1 = vector(14)
let state2 = vector(14)
let k = 1
while k < 14
  let tsample = k*62.5n - 1n
  meas tran s1 find x1 at=$&tsample
  meas tran s2 find x2 at=$&tsample
  let state1[k] = s1
  let state2[k] = s2
  let k = k + 1
end
let cycle = vector(14)
print cycle state1 state2

* STEPS PER CYCLE
let step1 = vector(14)
let step2 = vector(14)
let k = 1
while k < 13
  let step1[k] = state1[k+1] - state1[k]
  let step2[k] = state2[k+1] - state2[k]
  let k = k + 1
end

* G
* Least-squares slope of the x1 step against x2 over cycles 5 to 8, all with u = v = +1,
* so the input, DAC and offset terms are common to every point. Cycle 9 is left out: VIN steps
* in its p2, and the state of cycle 10 is read in p1, where the floating summing node carries the
* new VIN through the Cs1 bottom plate's coupling (0.4 fF on the drawn int1 moved g by 6 %).
let xg = state2[5,8]
let yg = step1[5,8]
let g = -(mean(xg*yg) - mean(xg)*mean(yg))/(mean(xg*xg) - mean(xg)^2)

* B2
* Cycles 10 and 11 both have v = -1; x1 differs by a1
let b2 = (step2[10] - step2[11])/(state1[10] - state1[11])

* C2
* x2 steps less their b2 x1 part, v = -1 in cycles 2 to 4, v = +1 in cycles 5 to 9
let r2 = step2 - b2*state1
let c2 = (mean(r2[2,4]) - mean(r2[5,9]))/2

* A1
* u = 0: v = -1 in cycles 10 and 11, v = +1 in cycle 12, less the resonator part
let up1 = (step1[10] + g*state2[10] + step1[11] + g*state2[11])/2
let dn1 = step1[12] + g*state2[12]
let a1 = (up1 - dn1)/2

let x2_high = xg[0]
let x2_low = xg[3]
let x1_level = state1[7]
echo "x2_high_fs = $&x2_high"
echo "x2_low_fs = $&x2_low"
echo "x1_level_fs = $&x1_level"
echo "a1 = $&a1"
echo "g = $&g"
echo "b2 = $&b2"
echo "c2 = $&c2"
.endc
.end
