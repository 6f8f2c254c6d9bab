Atrivo OTA1 alone, fast mode: settling of a 0.3 V differential step in its p2 network, bench clocks and bias
.include ip/ota1.sp
.include ip/cmfb.sp
.include ip/int1.sp

* Six clock cycles let the CMFB settle, then p2 stays high. The inputs step by 1.2 V differential
* 0.5 ns after that last p2 edge, so Cs1/Ci1 = 1/4 moves the outputs by 0.3 V, as in settle_fast.
.param tclk=62.5n gap=0.6n tstep={6.5*tclk + 0.5n}

* SUPPLIES AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ibias 0 20u $ IB1 in fast mode
Vcmo vcmo_src 0 {vdd/2}
Rcmo vcmo_src vcmo 1k
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 1k

* CLOCKS
* p1 is high at the start, so that the CMFB capacitors have a DC path in the operating point (with
* every switch open it fails and falls back to a transient one). Each clock is a pulse train plus a
* step: p1 ends after its seventh phase, and p2 stays high from 6.5 tclk.
Vp1 p1_pulse p1_hold pulse({vdd} 0 {tclk/2 - gap} 100p 100p {tclk/2 + gap - 100p} {tclk} 6)
Vp1h p1_hold 0 pwl(0 0 {6.5*tclk - gap} 0 {6.5*tclk - gap + 100p} {-vdd})
Rp1 p1_pulse p1 50
Vp1b p1b_pulse p1b_hold pulse(0 {vdd} {tclk/2 - gap} 100p 100p {tclk/2 + gap - 100p} {tclk} 6)
Vp1bh p1b_hold 0 pwl(0 0 {6.5*tclk - gap} 0 {6.5*tclk - gap + 100p} {vdd})
Rp1b p1b_pulse p1b 50
Vp2 p2_pulse p2_hold pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - gap} {tclk} 6)
Vp2h p2_hold 0 pwl(0 0 {6.5*tclk} 0 {6.5*tclk + 100p} {vdd})
Rp2 p2_pulse p2 50
Vp2b p2b_pulse p2b_hold pulse({vdd} 0 {tclk/2} 100p 100p {tclk/2 - gap} {tclk} 6)
Vp2bh p2b_hold 0 pwl(0 0 {6.5*tclk} 0 {6.5*tclk + 100p} {-vdd})
Rp2b p2b_pulse p2b 50

* INPUT STEP
Vip vip_src 0 pwl(0 0.9 {tstep} 0.9 {tstep + 100p} 0.3)
Rip vip_src b1p 50
Vin vin_src 0 pwl(0 0.3 {tstep} 0.3 {tstep + 100p} 0.9)
Rin vin_src b1n 50

* P2 NETWORK
* Cs1 through its top-plate switch into the summing node, Ci1 = 4 Cs1, and the 80 fF of Ci1 bottom
* plate on each output; the modulator's own cells give the capacitors and the switch.
XCS1P t1p b1p cunit1
XCS1N t1n b1n cunit1
XSTP t1p sum1p vdd 0 sw_top
XSTN t1n sum1n vdd 0 sw_top
XCIP1 sum1p x1p cunit1
XCIP2 sum1p x1p cunit1
XCIP3 sum1p x1p cunit1
XCIP4 sum1p x1p cunit1
XCIN1 sum1n x1n cunit1
XCIN2 sum1n x1n cunit1
XCIN3 sum1n x1n cunit1
XCIN4 sum1n x1n cunit1
Cbp x1p 0 80f
Cbn x1n 0 80f

* DUT
XOTA1 sum1n sum1p x1p x1n p1 p1b p2 p2b vcmo ibias vdd 0 ota1

* DC HOLDS
* The summing nodes and ctrl see only capacitors and gates at DC. Each is held through 1 GOhm, as
* in the modulator benches: the summing nodes at VCMI, ctrl at vbref + (output CM - VCMO), the state
* that its CMFB capacitors settle to. Without the ctrl hold the outputs start far from VCMO and
* drag the summing nodes up through Ci1 until the input pair turns off.
Rhp sum1p vcmi 1G
Rhn sum1n vcmi 1G
Bc c_hold 0 V = v(ibias) + (v(x1p) + v(x1n))/2 - v(vcmo)
Rhc xota1.ctrl c_hold 1G
.nodeset v(xota1.drain1)=0.42 v(xota1.drain2)=0.42 v(xota1.gate1)=0.42 v(xota1.gate2)=0.42 v(xota1.tail)=0.75

* ANALYSIS
.control
set num_threads=1
save v(x1p) v(x1n) v(sum1p) v(sum1n)
* A 100 ps step bound reads the same settling time as a 20 ps one (14.07 ns at tt, extracted).
tran 100p 756.25n
let x1 = v(x1p) - v(x1n)
let vi = v(sum1n) - v(sum1p)
* the step is at 6.5 tclk + 0.5 ns = 406.75 ns
meas tran xbefore find x1 at=404.75n
meas tran ibefore find vi at=404.75n
meas tran xfinal avg x1 from=720n to=756.25n
meas tran ifinal avg vi from=720n to=756.25n

* final value with finite gain, beta = Ci1 / (Ci1 + Cs1 + Cp), Cp ~ 0.1 pF
let gain = (xfinal - xbefore)/(ifinal - ibefore)
let loop = gain*4.012/(4.012 + 1.003 + 0.1)
let expected = 0.3*loop/(1 + loop)
let edge_ns = 406.75
let gain_db = 20*log10(abs(gain))
echo "gain_db = $&gain_db"
echo "edge_ns = $&edge_ns" > settle.txt
echo "expected_v = $&expected" >> settle.txt
set wr_singlescale
set wr_vecnames
let vout = x1
linearize vout
wrdata settle.dat vout
.endc
.end
