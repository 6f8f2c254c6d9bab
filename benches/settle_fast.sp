Atrivo first integrator, fast mode: settling of a 0.3 V differential p2 step, CLK then held low
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp

* Seven cycles with VIN = +0.5 V differential against D = 1 move nothing. VIN steps to +0.7 V in
* p2 of cycle 6, D falls in its p1, so the p2 from 7 tclk moves x1 by 0.25 (0.7 + 0.5) = 0.3 V.
* CLK stays low from there, 350 ns, so the final value is a real one.
.param tclk=62.5n fast=1

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrp vrp_src 0 0.85
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.35
Rrn vrn_src vrefn 50
Vip vip_src 0 pwl(0 0.85 {6.2*tclk} 0.85 {6.2*tclk+1n} 0.95)
Rip vip_src vinp 50
Vim vim_src 0 pwl(0 0.35 {6.2*tclk} 0.35 {6.2*tclk+1n} 0.25)
Rim vim_src vinn 50
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk} 7)
Rclk clk_src clk 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
Vd d_src 0 pwl(0 {vdd} {6.75*tclk} {vdd} {6.75*tclk+100p} 0)
Rd d_src d 1k
Vdb db_src 0 pwl(0 0 {6.75*tclk} 0 {6.75*tclk+100p} {vdd})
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

* ANALYSIS
.control
set num_threads=1
save v(clk) v(vsup) v(x1p) v(x1n) v(sum1p) v(sum1n)
* The plain operating point search failed at ss_cold on the drawn cells, so ngspice finds it by a
* transient with the supplies ramped, as in the main decks.
optran 0 0 0 2n 6u 2u
* A 100 ps step bound reads the settling time within 0.01 ns of a 20 ps one (tt 16.237 against
* 16.226 ns, ss_cold 21.453 against 21.450 ns, extracted OTA1) at half the CPU time.
tran 100p 787.5n
let x1 = v(x1p) - v(x1n)
let vi = v(sum1n) - v(sum1p)
let half = v(vsup)[0]/2
meas tran tedge when v(clk)=$&half fall=7
let tbefore = tedge - 2n
meas tran xbefore find x1 at=$&tbefore
meas tran ibefore find vi at=$&tbefore
meas tran xfinal avg x1 from=750n to=787.5n
meas tran ifinal avg vi from=750n to=787.5n

* final value with finite gain: 0.3 V x A beta / (1 + A beta), beta = Ci1 / (Ci1 + Cs1 + Cp), Cp ~ 0.1 pF
let gain = (xfinal - xbefore)/(ifinal - ibefore)
let loop = gain*4.012/(4.012 + 1.003 + 0.1)
let expected = 0.3*loop/(1 + loop)
let edge_ns = tedge/1n
let gain_db = 20*log10(abs(gain))
echo "step_gain_db = $&gain_db"
echo "edge_ns = $&edge_ns" > settle.txt
echo "expected_v = $&expected" >> settle.txt
set wr_singlescale
set wr_vecnames
let vout = x1
linearize vout
wrdata settle.dat vout
.endc
.end
