Atrivo OTA2 alone, fast mode: settling of a 0.3 V differential step in its p2 network, bench clocks and bias
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/int2.sp

* Six clock cycles let the CMFB settle, then p2 stays high. The Cs2 bottom plates step by 0.6 V
* differential 0.5 ns after that last p2 edge, so Cs2/Ci2 = 1/2 moves the outputs by 0.3 V.
.param tclk=62.5n gap=0.6n tstep={6.5*tclk + 0.5n}

* SUPPLIES AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ibias 0 20u $ IB2 in fast mode
Vcmo vcmo_src 0 {vdd/2}
Rcmo vcmo_src vcmo 1k
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 1k

* CLOCKS
* As in the OTA1 bench: p1 is high at the start so that the CMFB capacitors have a DC path, p1 ends
* after its seventh phase, and p2 stays high from 6.5 tclk.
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
Vip vip_src 0 pwl(0 0.75 {tstep} 0.75 {tstep + 100p} 0.45)
Rip vip_src b2p 50
Vin vin_src 0 pwl(0 0.45 {tstep} 0.45 {tstep + 100p} 0.75)
Rin vin_src b2n 50

* P2 NETWORK
* Cs2 through its top-plate switch into the summing node, Ci2 = 2 Cs2, and Cd2 with its bottom plate
* held at VCMO; the second integrator's own cells give the capacitors and the switch. Each output
* also carries the comparator's input pair, about 15 fF.
XCS2P t2p b2p cunit2
XCS2N t2n b2n cunit2
XCD2P t2p vcmo cap_cmim w=9u l=9u
XCD2N t2n vcmo cap_cmim w=9u l=9u
XSTP t2p sum2p p2 0 sw_top2
XSTN t2n sum2n p2 0 sw_top2
XCIP1 sum2p x2p cunit2
XCIP2 sum2p x2p cunit2
XCIN1 sum2n x2n cunit2
XCIN2 sum2n x2n cunit2
Cqp x2p 0 15f
Cqn x2n 0 15f

* DUT
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ibias vdd 0 ota2

* DC HOLDS
* The summing nodes, the Cs2 top plates and ctrl see only capacitors and gates at DC, so each is
* held through 1 GOhm: the summing nodes and top plates at VCMI, ctrl at vbref + (output CM - VCMO),
* the state that its CMFB capacitors settle to.
Rhp sum2p vcmi 1G
Rhn sum2n vcmi 1G
Rtp t2p vcmi 1G
Rtn t2n vcmi 1G
Bc c_hold 0 V = v(ibias) + (v(x2p) + v(x2n))/2 - v(vcmo)
Rhc xota2.ctrl c_hold 1G
.nodeset v(xota2.drain1)=0.42 v(xota2.drain2)=0.42 v(xota2.gate1)=0.42 v(xota2.gate2)=0.42 v(xota2.tail)=0.75

* ANALYSIS
.control
set num_threads=1
save v(x2p) v(x2n) v(sum2p) v(sum2n)
tran 100p 756.25n
let x2 = v(x2p) - v(x2n)
let vi = v(sum2n) - v(sum2p)
* the step is at 6.5 tclk + 0.5 ns = 406.75 ns
meas tran xbefore find x2 at=404.75n
meas tran ibefore find vi at=404.75n
meas tran xfinal avg x2 from=720n to=756.25n
meas tran ifinal avg vi from=720n to=756.25n

* final value with finite gain, beta = Ci2 / (Ci2 + Cs2 + Cd2 + Cp), Cp ~ 0.05 pF
let gain = (xfinal - xbefore)/(ifinal - ibefore)
let loop = gain*0.496/(0.496 + 0.248 + 0.124 + 0.05)
let expected = 0.3*loop/(1 + loop)
let edge_ns = 406.75
let gain_db = 20*log10(abs(gain))
echo "gain_db = $&gain_db"
echo "edge_ns = $&edge_ns" > settle.txt
echo "expected_v = $&expected" >> settle.txt
set wr_singlescale
set wr_vecnames
let vout = x2
linearize vout
wrdata settle.dat vout
.endc
.end
