Atrivo stability: OTA2 differential loops and both common-mode loops, both phases and modes, with kick transients
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp

* One clocked transient runs the integrators in fast mode and then in slow mode, and gives
* the end-of-p2 level of every node that floats at DC in each mode. Three fixtures per phase
* then hold the switches static at those levels. A breaks the OTA2 loop at its gates (voltage
* and current injection) and drives each ctrl from a source. B copies A's inputs and outputs
* onto a second pair of OTAs, so its free ctrl is the return of the CM loop broken at ctrl. C
* keeps every loop closed for the kick transients.
.param tclk=62.5n tslow=500n tmode=1.0625u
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
* 17 fast cycles, then MODE falls at a p2 start and the slow clock takes over
Vclks clk_src clk_mid pulse(0 {vdd} {tmode + tslow/2} 100p 100p {tslow/2 - 100p} {tslow})
Vclkf clk_mid 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk} 17)
Rclk clk_src clk 50
Vmode mode_src 0 pwl(0 {vdd} {tmode} {vdd} {tmode + 100p} 0)
Rmode mode_src mode 1k
* v = -1 -1 +1 +1 repeated keeps x1 and x2 bounded with u = 0. D moves in mid-p1, and the
* pattern runs on across the mode change.
Vds d_src d_mid pulse(0 {vdd} {tmode + 0.75*tslow} 100p 100p {2*tslow - 100p} {4*tslow})
Vdf d_mid 0 pulse(0 {vdd} {1.75*tclk} 100p 100p {2*tclk - 100p} {4*tclk} 4)
Rd d_src d 1k
Vdbs db_src db_mid pulse(0 {-vdd} {tmode + 0.75*tslow} 100p 100p {2*tslow - 100p} {4*tslow})
Vdbf db_mid 0 pulse({vdd} 0 {1.75*tclk} 100p 100p {2*tclk - 100p} {4*tclk} 4)
Rdb db_src db 1k

* DUT
.include benches/integrators.inc

* Both integrators start from zero. Their summing nodes and outputs float at DC, so the
* operating point of the clocked transient is pinned here.
.ic v(sum1p)=0.3 v(sum1n)=0.3 v(sum2p)=0.3 v(sum2n)=0.3
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}

* FIXTURE LEVELS
* Overwritten from the transient before the fixtures are analysed. The fixtures are unpowered
* during the clocked transient and the integrators during the fixture analyses, so that each
* operating point stays small.
Vfix vfd 0 0
Vfcmo fcmo 0 {vdd/2}
Vfcmi fcmi 0 0.3
Vfib1 fib1 0 0.7
Vfib2 fib2 0 0.7
Vct1 ct1 0 0.7 $ ctrl of OTA1 at the transient level
Vct2 ct2 0 0.7
Vfx1t fx1t 0 {vdd/2} $ output CM of each OTA at the transient level
Vfx2t fx2t 0 {vdd/2}
Vhs1p hs1p 0 0.3 $ summing-node levels
Vhs1n hs1n 0 0.3
Vhs2p hs2p 0 0.3
Vhs2n hs2n 0 0.3

* Both integrators with the switches held in phase ph (1 or 2), D = 1 in p2, u = 0
.subckt network vdd vcmo vcmi sum1p sum1n x1p x1n sum2p sum2n x2p x2n p1 p1b p2 p2b ph=2
Vp1 p1 0 {(2-ph)*vdd}
Vp1b p1b 0 {(ph-1)*vdd}
Vp2 p2 0 {(ph-1)*vdd}
Vp2b p2b 0 {(2-ph)*vdd}
Vdp dp 0 {(ph-1)*vdd}
Vdpb dpb 0 {(2-ph)*vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vrp vrp 0 0.85
Rrp vrp vrefp 50
Vrn vrn 0 0.35
Rrn vrn vrefn 50
Vip vip 0 0.6
Rip vip vinp 50
Vim vim 0 0.6
Rim vim vinn 50
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1 p1b p2 p2b p2 p2b dp dpb dn dnb vdd 0 scint
Ccmpp x2p 0 20f
Ccmpn x2n 0 20f
.ends network

* FLOATING-NODE HOLDS
* In the AC fixtures each summing node and ctrl goes to its transient level through 100 H, a
* short at DC and above 60 MOhm from 100 kHz up, far above the nodes' own impedance there. A
* 100 GOhm resistor cannot hold these nodes: a few pA of switch junction and gate leakage through
* it move a summing node by about 0.45 V, turn the input pair off and rail the outputs.
* A transient with the 100 H holds alone stops with a too small timestep, so a 1 kOhm pin across
* each hold keeps the fixture nodes at their levels in every transient, and is raised to 1 TOhm
* for the fixture operating point and the AC analyses. The kick fixture holds with 100 MOhm,
* far slower than its loops (printed kick CM levels show any leakage shift).
.subckt holds s1p s1n s2p s2n hs1p hs1n hs2p hs2n
L1p s1p hs1p 100
L1n s1n hs1n 100
L2p s2p hs2p 100
L2n s2n hs2n 100
R1p s1p hs1p 1k
R1n s1n hs1n 1k
R2p s2p hs2p 1k
R2n s2n hs2n 1k
.ends holds

.subckt holdr s1p s1n s2p s2n hs1p hs1n hs2p hs2n
R1p s1p hs1p 1k
R1n s1n hs1n 1k
R2p s2p hs2p 1k
R2n s2n hs2n 1k
.ends holdr

* With the switches static each fixture OTA has its output CM at a high-impedance node, so the
* transient's ctrl level alone leaves it near a rail at some corners. A DC-only servo (a 1 F
* sense node) moves each fixture ctrl off the transient level by the output CM error. The 1 F
* node does not move in the AC analyses and the kick transients, so there the servo is a fixed level.

* FIXTURE A, PHASE 1
XNA1 vfd fcmo fcmi a1s1p a1s1n a1x1p a1x1n a1s2p a1s2n a1x2p a1x2n a1p1 a1p1b a1p2 a1p2b network ph=1
XA1P1 a1s1n a1s1p a1x1p a1x1n a1p1 a1p1b a1p2 a1p2b fcmo fib1 vfd 0 ota1
XA2P1 a1g2p a1g2n a1x2p a1x2n a1p1 a1p1b a1p2 a1p2b fcmo fib2 vfd 0 ota2
Vxp1 a1g2p a1s2n dc 0 ac 0
Vxn1 a1g2n a1s2p dc 0 ac 0
Ixp1 0 a1s2n dc 0 ac 0
Ixn1 0 a1s2p dc 0 ac 0
XHA1 a1s1p a1s1n a1s2p a1s2n hs1p hs1n hs2p hs2n holds
Vt1p1 xa1p1.ctrl sa1c1 dc 0 ac 0
Esa1c1 sa1c1 ct1 ma1c1 fx1t 1
Rma1c1p a1x1p ma1c1 100Meg
Rma1c1n a1x1n ma1c1 100Meg
Cma1c1 ma1c1 0 1
Vt2p1 xa2p1.ctrl sa1c2 dc 0 ac 0
Esa1c2 sa1c2 ct2 ma1c2 fx2t 1
Rma1c2p a1x2p ma1c2 100Meg
Rma1c2n a1x2n ma1c2 100Meg
Cma1c2 ma1c2 0 1

* FIXTURE A, PHASE 2
XNA2 vfd fcmo fcmi a2s1p a2s1n a2x1p a2x1n a2s2p a2s2n a2x2p a2x2n a2p1 a2p1b a2p2 a2p2b network ph=2
XA1P2 a2s1n a2s1p a2x1p a2x1n a2p1 a2p1b a2p2 a2p2b fcmo fib1 vfd 0 ota1
XA2P2 a2g2p a2g2n a2x2p a2x2n a2p1 a2p1b a2p2 a2p2b fcmo fib2 vfd 0 ota2
Vxp2 a2g2p a2s2n dc 0 ac 0
Vxn2 a2g2n a2s2p dc 0 ac 0
Ixp2 0 a2s2n dc 0 ac 0
Ixn2 0 a2s2p dc 0 ac 0
XHA2 a2s1p a2s1n a2s2p a2s2n hs1p hs1n hs2p hs2n holds
Vt1p2 xa1p2.ctrl sa2c1 dc 0 ac 0
Esa2c1 sa2c1 ct1 ma2c1 fx1t 1
Rma2c1p a2x1p ma2c1 100Meg
Rma2c1n a2x1n ma2c1 100Meg
Cma2c1 ma2c1 0 1
Vt2p2 xa2p2.ctrl sa2c2 dc 0 ac 0
Esa2c2 sa2c2 ct2 ma2c2 fx2t 1
Rma2c2p a2x2p ma2c2 100Meg
Rma2c2n a2x2n ma2c2 100Meg
Cma2c2 ma2c2 0 1

* FIXTURE B, BOTH PHASES
XB1P1 b1i1p b1i1n b1o1p b1o1n a1p1 a1p1b a1p2 a1p2b fcmo fib1 vfd 0 ota1
Eb1i1p b1i1p 0 a1s1n 0 1
Eb1i1n b1i1n 0 a1s1p 0 1
Eb1o1p b1o1p 0 a1x1p 0 1
Eb1o1n b1o1n 0 a1x1n 0 1
Lb1c1 xb1p1.ctrl sa1c1 100
Rb1c1 xb1p1.ctrl sa1c1 1k
XB2P1 b1i2p b1i2n b1o2p b1o2n a1p1 a1p1b a1p2 a1p2b fcmo fib2 vfd 0 ota2
Eb1i2p b1i2p 0 a1g2p 0 1
Eb1i2n b1i2n 0 a1g2n 0 1
Eb1o2p b1o2p 0 a1x2p 0 1
Eb1o2n b1o2n 0 a1x2n 0 1
Lb1c2 xb2p1.ctrl sa1c2 100
Rb1c2 xb2p1.ctrl sa1c2 1k
XB1P2 b2i1p b2i1n b2o1p b2o1n a2p1 a2p1b a2p2 a2p2b fcmo fib1 vfd 0 ota1
Eb2i1p b2i1p 0 a2s1n 0 1
Eb2i1n b2i1n 0 a2s1p 0 1
Eb2o1p b2o1p 0 a2x1p 0 1
Eb2o1n b2o1n 0 a2x1n 0 1
Lb2c1 xb1p2.ctrl sa2c1 100
Rb2c1 xb1p2.ctrl sa2c1 1k
XB2P2 b2i2p b2i2n b2o2p b2o2n a2p1 a2p1b a2p2 a2p2b fcmo fib2 vfd 0 ota2
Eb2i2p b2i2p 0 a2g2p 0 1
Eb2i2n b2i2n 0 a2g2n 0 1
Eb2o2p b2o2p 0 a2x2p 0 1
Eb2o2n b2o2n 0 a2x2n 0 1
Lb2c2 xb2p2.ctrl sa2c2 100
Rb2c2 xb2p2.ctrl sa2c2 1k

* FIXTURE C, KICKS
* A 1 mV step a side at the OTA2 gates at 20 ns, then a 0.5 uA step into each output at 420 ns
XNC1 vfd fcmo fcmi c1s1p c1s1n c1x1p c1x1n c1s2p c1s2n c1x2p c1x2n c1p1 c1p1b c1p2 c1p2b network ph=1
XC1P1 c1s1n c1s1p c1x1p c1x1n c1p1 c1p1b c1p2 c1p2b fcmo fib1 vfd 0 ota1
XC2P1 c1g2p c1g2n c1x2p c1x2n c1p1 c1p1b c1p2 c1p2b fcmo fib2 vfd 0 ota2
Vkp1 c1g2p c1s2n pulse(0 1m 20n 100p 100p 1 2)
Vkn1 c1g2n c1s2p pulse(0 -1m 20n 100p 100p 1 2)
XHC1 c1s1p c1s1n c1s2p c1s2n hs1p hs1n hs2p hs2n holdr
Rc1c1 xc1p1.ctrl sc1c1 1k
Esc1c1 sc1c1 ct1 mc1c1 fx1t 1
Rmc1c1p c1x1p mc1c1 100Meg
Rmc1c1n c1x1n mc1c1 100Meg
Cmc1c1 mc1c1 0 1
Rc1c2 xc2p1.ctrl sc1c2 1k
Esc1c2 sc1c2 ct2 mc1c2 fx2t 1
Rmc1c2p c1x2p mc1c2 100Meg
Rmc1c2n c1x2n mc1c2 100Meg
Cmc1c2 mc1c2 0 1
Ik1p1 0 c1x1p pulse(0 0.5u 420n 100p 100p 1 2)
Ik1n1 0 c1x1n pulse(0 0.5u 420n 100p 100p 1 2)
Ik2p1 0 c1x2p pulse(0 0.5u 420n 100p 100p 1 2)
Ik2n1 0 c1x2n pulse(0 0.5u 420n 100p 100p 1 2)
XNC2 vfd fcmo fcmi c2s1p c2s1n c2x1p c2x1n c2s2p c2s2n c2x2p c2x2n c2p1 c2p1b c2p2 c2p2b network ph=2
XC1P2 c2s1n c2s1p c2x1p c2x1n c2p1 c2p1b c2p2 c2p2b fcmo fib1 vfd 0 ota1
XC2P2 c2g2p c2g2n c2x2p c2x2n c2p1 c2p1b c2p2 c2p2b fcmo fib2 vfd 0 ota2
Vkp2 c2g2p c2s2n pulse(0 1m 20n 100p 100p 1 2)
Vkn2 c2g2n c2s2p pulse(0 -1m 20n 100p 100p 1 2)
XHC2 c2s1p c2s1n c2s2p c2s2n hs1p hs1n hs2p hs2n holdr
Rc2c1 xc1p2.ctrl sc2c1 1k
Esc2c1 sc2c1 ct1 mc2c1 fx1t 1
Rmc2c1p c2x1p mc2c1 100Meg
Rmc2c1n c2x1n mc2c1 100Meg
Cmc2c1 mc2c1 0 1
Rc2c2 xc2p2.ctrl sc2c2 1k
Esc2c2 sc2c2 ct2 mc2c2 fx2t 1
Rmc2c2p c2x2p mc2c2 100Meg
Rmc2c2n c2x2n mc2c2 100Meg
Cmc2c2 mc2c2 0 1
Ik1p2 0 c2x1p pulse(0 0.5u 420n 100p 100p 1 2)
Ik1n2 0 c2x1n pulse(0 0.5u 420n 100p 100p 1 2)
Ik2p2 0 c2x2p pulse(0 0.5u 420n 100p 100p 1 2)
Ik2n2 0 c2x2n pulse(0 0.5u 420n 100p 100p 1 2)

* ANALYSIS
.control
set num_threads=1
save v(vsup) v(sum1p) v(sum1n) v(sum2p) v(sum2n) v(x1p) v(x1n) v(x2p) v(x2n) v(xota1.ctrl) v(xota2.ctrl)
+ v(ib1) v(ib2) v(vcmo) v(vcmi)
+ v(a1s2p) v(a1s2n) v(a1g2p) v(a1g2n) v(a2s2p) v(a2s2n) v(a2g2p) v(a2g2n)
+ i(vxp1) i(vxn1) i(vxp2) i(vxn2)
+ v(xa1p1.ctrl) v(xa2p1.ctrl) v(xa1p2.ctrl) v(xa2p2.ctrl)
+ v(xb1p1.ctrl) v(xb2p1.ctrl) v(xb1p2.ctrl) v(xb2p2.ctrl)
+ v(a2s1p) v(a2s1n) v(a2x1p) v(a2x1n) v(a2x2p) v(a2x2n)
+ v(c1x1p) v(c1x1n) v(c1x2p) v(c1x2n) v(c2x1p) v(c2x1n) v(c2x2p) v(c2x2n)
+ v(xc1p2.ctrl) v(xc2p2.ctrl) v(xc1p1.ctrl) v(xc2p1.ctrl)

* CLOCKED INTEGRATORS, FAST THEN SLOW
* reltol 1e-3 from here on, with step bounds of 2 ns here and 0.5 ns in the kicks, reads every phase
* margin within 0.005 deg and every kick settling time within 0.6 ns of reltol 1e-4 with 0.5 ns and
* 0.2 ns (tt, extracted OTA1), at about a third of the CPU time.
option reltol=1e-3
tran 2n 7.3125u
set tplot = $curplot

* RELEASE THE FIXTURE PINS
foreach hold xhc1 xhc2
  foreach pin r1p r1n r2p r2n
    alter @r.{$hold}.{$pin}[resistance] = 100e6
  end
end
foreach pin rc1c1 rc1c2 rc2c1 rc2c2
  alter @{$pin}[resistance] = 100e6
end
set rab = 1e12

set ota2min = 999
set cm1min = 999
set cm2min = 999
set passv = 0
repeat 2

* LEVELS AT THE END OF EACH MODE
  setplot $tplot
  if $passv = 0
    set md = fast
    let tend = 16.5*62.5n - 1n
    let tearly = 12.5*62.5n - 1n
  else
    set md = slow
    let tend = 1.0625u + 12.5*500n - 1n
    let tearly = 1.0625u + 8.5*500n - 1n
  end
  meas tran sum1p_t find v(sum1p) at=$&tend
  meas tran sum1n_t find v(sum1n) at=$&tend
  meas tran sum2p_t find v(sum2p) at=$&tend
  meas tran sum2n_t find v(sum2n) at=$&tend
  meas tran x1p_t find v(x1p) at=$&tend
  meas tran x1n_t find v(x1n) at=$&tend
  meas tran x2p_t find v(x2p) at=$&tend
  meas tran x2n_t find v(x2n) at=$&tend
  meas tran ctrl1_t find v(xota1.ctrl) at=$&tend
  meas tran ctrl2_t find v(xota2.ctrl) at=$&tend
  meas tran ctrl1_e find v(xota1.ctrl) at=$&tearly
  meas tran ctrl2_e find v(xota2.ctrl) at=$&tearly
  meas tran ib1_t find v(ib1) at=$&tend
  meas tran ib2_t find v(ib2) at=$&tend
  meas tran vcmo_t find v(vcmo) at=$&tend
  meas tran vcmi_t find v(vcmi) at=$&tend
  let sum1_cm = (sum1p_t + sum1n_t)/2
  let sum2_cm = (sum2p_t + sum2n_t)/2
  let x1_cm = (x1p_t + x1n_t)/2
  let x2_cm = (x2p_t + x2n_t)/2
  let ctrl1_drift_mv = 1000*(ctrl1_t - ctrl1_e)
  let ctrl2_drift_mv = 1000*(ctrl2_t - ctrl2_e)
  echo "sum1_cm_$md = $&sum1_cm"
  echo "sum2_cm_$md = $&sum2_cm"
  echo "x1_cm_$md = $&x1_cm"
  echo "x2_cm_$md = $&x2_cm"
  echo "ctrl1_$md = $&ctrl1_t"
  echo "ctrl2_$md = $&ctrl2_t"
  echo "ctrl1_drift_mv_$md = $&ctrl1_drift_mv"
  echo "ctrl2_drift_mv_$md = $&ctrl2_drift_mv"
  echo "vcmo_$md = $&vcmo_t"
  echo "vcmi_$md = $&vcmi_t"

* FIXTURES AT THE TRANSIENT LEVELS
* The integrators are unpowered and unclocked from here on. Every stimulus keeps its level at
* time zero (DB and MODE high), because the fixture operating point fails at ss_cold with DB and
* MODE low on the unpowered integrators.
  meas tran vdd_t find v(vsup) at=$&tend
  alter vsup dc = 0
  alter vfix dc = $&vdd_t
  alter @vmode[pwl] = [ 0 $&vdd_t 1 $&vdd_t ]
  foreach stim vclks vclkf vds vdf vdbs
    alter @{$stim}[pulse] = [ 0 0 0 100p 100p 1 2 ]
  end
  alter @vdbf[pulse] = [ $&vdd_t $&vdd_t 0 100p 100p 1 2 ]
  alter vfcmo dc = $&vcmo_t
  alter vfcmi dc = $&vcmi_t
  alter vfib1 dc = $&ib1_t
  alter vfib2 dc = $&ib2_t
  alter vct1 dc = $&ctrl1_t
  alter vct2 dc = $&ctrl2_t
  alter vfx1t dc = $&x1_cm
  alter vfx2t dc = $&x2_cm
  alter vhs1p dc = $&sum1p_t
  alter vhs1n dc = $&sum1n_t
  alter vhs2p dc = $&sum2p_t
  alter vhs2n dc = $&sum2n_t
  foreach hold xha1 xha2
    foreach pin r1p r1n r2p r2n
      alter @r.{$hold}.{$pin}[resistance] = $rab
    end
  end
  foreach pin rb1c1 rb1c2 rb2c1 rb2c2
    alter @{$pin}[resistance] = $rab
  end
  op
  let fs2_cm = (v(a2s2p) + v(a2s2n))/2
  let fs1_cm = (v(a2s1p) + v(a2s1n))/2
  let fx1_cm = (v(a2x1p) + v(a2x1n))/2
  let fx2_cm = (v(a2x2p) + v(a2x2n))/2
  let fc1 = v(xa1p2.ctrl)
  let fc2 = v(xa2p2.ctrl)
  let fcb1 = v(xb1p2.ctrl)
  let fcb2 = v(xb2p2.ctrl)
  echo "fixture_sum1_cm_$md = $&fs1_cm"
  echo "fixture_sum2_cm_$md = $&fs2_cm"
  echo "fixture_x1_cm_$md = $&fx1_cm"
  echo "fixture_x2_cm_$md = $&fx2_cm"
  echo "fixture_ctrl1_$md = $&fc1"
  echo "fixture_ctrl2_$md = $&fc2"
  echo "fixture_ctrl1_return_$md = $&fcb1"
  echo "fixture_ctrl2_return_$md = $&fcb2"

* OTA2 LOOP, VOLTAGE INJECTION
  alter @vxp1[acmag] = 0.5
  alter @vxn1[acmag] = -0.5
  alter @vxp2[acmag] = 0.5
  alter @vxn2[acmag] = -0.5
  ac dec 20 100k 3g
  let tv1 = -(v(a1s2n) - v(a1s2p))/(v(a1g2p) - v(a1g2n))
  let tv2 = -(v(a2s2n) - v(a2s2p))/(v(a2g2p) - v(a2g2n))
  set vplot = $curplot

* OTA2 LOOP, CURRENT INJECTION
  alter @vxp1[acmag] = 0
  alter @vxn1[acmag] = 0
  alter @vxp2[acmag] = 0
  alter @vxn2[acmag] = 0
  alter @ixp1[acmag] = 0.5
  alter @ixn1[acmag] = -0.5
  alter @ixp2[acmag] = 0.5
  alter @ixn2[acmag] = -0.5
  ac dec 20 100k 3g
  alter @ixp1[acmag] = 0
  alter @ixn1[acmag] = 0
  alter @ixp2[acmag] = 0
  alter @ixn2[acmag] = 0
* loop gain from both injections: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let if1 = -i(vxp1) + i(vxn1)
  let if2 = -i(vxp2) + i(vxn2)
  let ti1 = (1 - if1)/if1
  let ti2 = (1 - if2)/if2
  let tv1 = {$vplot}.tv1
  let tv2 = {$vplot}.tv2
  let tl1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let tl2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  let k = 1
  while k < 3
    if k = 1
      let tdb = db(tl1)
      let tph = 180/pi*cph(tl1)
    else
      let tdb = db(tl2)
      let tph = 180/pi*cph(tl2)
    end
    let fu = 0
    let ph = 0
    let a0 = 0
    meas ac a0 find tdb at=100k
    meas ac fu when tdb=0 fall=1
    meas ac ph find tph at=$&fu
    let pm = 0
    if fu > 0
      let pm = 180 + ph
    end
    let fu_mhz = fu/1e6
    set lname = "ota2_p$&k"
    echo "{$lname}_pm_deg_$md = $&pm"
    echo "{$lname}_ugf_mhz_$md = $&fu_mhz"
    echo "{$lname}_loop_db_$md = $&a0"
    let mn = $ota2min
    if pm < mn
      set ota2min = "$&pm"
    end
    let k = k + 1
  end

* COMMON-MODE LOOPS, BROKEN AT CTRL
* T = -v(B ctrl)/v(A ctrl), one OTA driven at a time
  set otav = 1
  repeat 2
    if $otav = 1
      alter @vt1p1[acmag] = 1
      alter @vt1p2[acmag] = 1
    else
      alter @vt2p1[acmag] = 1
      alter @vt2p2[acmag] = 1
    end
    ac dec 20 100k 3g
    alter @vt1p1[acmag] = 0
    alter @vt1p2[acmag] = 0
    alter @vt2p1[acmag] = 0
    alter @vt2p2[acmag] = 0
    let k = 1
    while k < 3
      if $otav = 1
        if k = 1
          let tc = -v(xb1p1.ctrl)/v(xa1p1.ctrl)
        else
          let tc = -v(xb1p2.ctrl)/v(xa1p2.ctrl)
        end
      else
        if k = 1
          let tc = -v(xb2p1.ctrl)/v(xa2p1.ctrl)
        else
          let tc = -v(xb2p2.ctrl)/v(xa2p2.ctrl)
        end
      end
      let tdb = db(tc)
      let tph = 180/pi*cph(tc)
      let fu = 0
      let ph = 0
      let a0 = 0
      meas ac a0 find tdb at=100k
      meas ac fu when tdb=0 fall=1
      meas ac ph find tph at=$&fu
      let pm = 0
      if fu > 0
        let pm = 180 + ph
      end
      let fu_mhz = fu/1e6
      set lname = "cm{$otav}_p$&k"
      echo "{$lname}_pm_deg_$md = $&pm"
      echo "{$lname}_ugf_mhz_$md = $&fu_mhz"
      echo "{$lname}_loop_db_$md = $&a0"
      if $otav = 1
        let mn = $cm1min
        if pm < mn
          set cm1min = "$&pm"
        end
      else
        let mn = $cm2min
        if pm < mn
          set cm2min = "$&pm"
        end
      end
      let k = k + 1
    end
    let tmp = $otav + 1
    set otav = "$&tmp"
  end

* KICKS
* fixtures A and B go back on their pins, which the kick transient needs to start
  foreach hold xha1 xha2
    foreach pin r1p r1n r2p r2n
      alter @r.{$hold}.{$pin}[resistance] = 1k
    end
  end
  foreach pin rb1c1 rb1c2 rb2c1 rb2c2
    alter @{$pin}[resistance] = 1k
  end
  tran 0.5n 0.83u
  let kx1_cm = (v(c2x1p)[0] + v(c2x1n)[0])/2
  let kx2_cm = (v(c2x2p)[0] + v(c2x2n)[0])/2
  echo "kick_x1_cm_$md = $&kx1_cm"
  echo "kick_x2_cm_$md = $&kx2_cm"
  let k = 1
  while k < 3
    if k = 1
      let vod = v(c1x2p) - v(c1x2n)
      let cm1 = (v(c1x1p) + v(c1x1n))/2
      let cm2 = (v(c1x2p) + v(c1x2n))/2
    else
      let vod = v(c2x2p) - v(c2x2n)
      let cm1 = (v(c2x1p) + v(c2x1n))/2
      let cm2 = (v(c2x2p) + v(c2x2n))/2
    end
    let w = 1
    while w < 4
      if w = 1
        let sig = vod
        let t0 = 19n
        let tf = 0.4u
      end
      if w = 2
        let sig = cm1
        let t0 = 419n
        let tf = 0.82u
      end
      if w = 3
        let sig = cm2
        let t0 = 419n
        let tf = 0.82u
      end
      meas tran s0 find sig at=$&t0
      meas tran sf find sig at=$&tf
      let e = (sig - s0)/(sf - s0)
      let tstart = t0 + 1n
      meas tran emax max e from=$&tstart to=$&tf
      meas tran emin min e from=$&tstart to=$&tf
      let ovs = 100*(emax - 1)
      let unds = 100*(0 - emin)
      let step_mv = 1000*(sf - s0)
* last time outside 1 %, from the vector so that a response already inside leaves no failed measure
      let win = (time gt tstart)*(time lt tf)
      let tout = win*(abs(e - 1) gt 0.01)*time
      let tset = vecmax(tout)
      let tset_ns = 0
      if tset > tstart
        let tset_ns = 1e9*(tset - t0)
      end
      if w = 1
        set kname = "ota2_p$&k"
      end
      if w = 2
        set kname = "cm1_p$&k"
      end
      if w = 3
        set kname = "cm2_p$&k"
      end
      echo "{$kname}_kick_step_mv_$md = $&step_mv"
      echo "{$kname}_kick_overshoot_pct_$md = $&ovs"
      echo "{$kname}_kick_undershoot_pct_$md = $&unds"
      echo "{$kname}_kick_settle_1pct_ns_$md = $&tset_ns"
      let w = w + 1
    end
    let k = k + 1
  end

  let tmp = $passv + 1
  set passv = "$&tmp"
end

echo "ota2_pm_deg = $ota2min"
echo "cm1_pm_deg = $cm1min"
echo "cm2_pm_deg = $cm2min"
.endc
.end
