Atrivo loop coefficients a1, g, b2, c2 with sign, read per cycle from the transistor integrators
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/scint.sp

* Cycle k integrates in p2 from k tclk with D(k) and the VIN sampled just before it.
* Cycles 1 to 8 hold u = v, so x1 moves by -g x2 alone while c2 walks x2 to +0.5, -0.5 and
* back to 0 FS. Cycles 9 to 12 hold u = 0 and walk x1 by a1 to -0.25, 0, +0.25 FS.
*   cycle  1  2  3  4  5  6  7  8  9 10 11 12
*   v     -1 -1 +1 +1 +1 +1 -1 -1 +1 -1 -1 +1
*   u     -1 -1 +1 +1 +1 +1 -1 -1  0  0  0  0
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
Vip vip_src 0 pwl(0 0.35 {2.25*tclk} 0.35 {2.25*tclk+1n} 0.85 {6.25*tclk} 0.85 {6.25*tclk+1n} 0.35
+ {8.25*tclk} 0.35 {8.25*tclk+1n} 0.6)
Rip vip_src vinp 50
Vim vim_src 0 pwl(0 0.85 {2.25*tclk} 0.85 {2.25*tclk+1n} 0.35 {6.25*tclk} 0.35 {6.25*tclk+1n} 0.85
+ {8.25*tclk} 0.85 {8.25*tclk+1n} 0.6)
Rim vim_src vinn 50
* D changes in mid-p1, before the p2 that uses it
Vd d_src 0 pwl(0 0 {2.75*tclk} 0 {2.75*tclk+100p} {vdd} {6.75*tclk} {vdd} {6.75*tclk+100p} 0
+ {8.75*tclk} 0 {8.75*tclk+100p} {vdd} {9.75*tclk} {vdd} {9.75*tclk+100p} 0
+ {11.75*tclk} 0 {11.75*tclk+100p} {vdd})
Rd d_src d 1k
Vdb db_src 0 pwl(0 {vdd} {2.75*tclk} {vdd} {2.75*tclk+100p} 0 {6.75*tclk} 0 {6.75*tclk+100p} {vdd}
+ {8.75*tclk} {vdd} {8.75*tclk+100p} 0 {9.75*tclk} 0 {9.75*tclk+100p} {vdd}
+ {11.75*tclk} {vdd} {11.75*tclk+100p} 0)
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn)
tran 0.1n 822n
let fs = v(vrefp) - v(vrefn)
let x1 = (v(x1p) - v(x1n))/fs
let x2 = (v(x2p) - v(x2n))/fs

* states before each p2, 1 ns ahead of the CLK fall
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

* g from x1's steps at x2 = +0.5 and -0.5 FS, offsets cancel in the difference
let dx1_3 = state1[4] - state1[3]
let dx1_7 = state1[8] - state1[7]
let g = -(dx1_3 - dx1_7)/(state2[3] - state2[7])
* c2 from x2's steps with v = -1 and +1 at x1 near 0
let c2 = -((state2[4] - state2[3]) - (state2[3] - state2[2]))/2
* a1 from x1's steps with u = 0, v = +1 and -1
let a1 = ((state1[11] - state1[10]) - (state1[10] - state1[9]))/2
* b2 from x2's steps with v = -1 at x1 = -0.25 and 0 FS
let b2 = ((state2[11] - state2[10]) - (state2[12] - state2[11]))/(state1[10] - state1[11])
echo "x2_high_fs = $&state2[3]"
echo "x2_low_fs = $&state2[7]"
echo "a1 = $&a1"
echo "g = $&g"
echo "b2 = $&b2"
echo "c2 = $&c2"
.endc
.end
