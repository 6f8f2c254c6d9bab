Atrivo stability: OTA2 differential loops and both common-mode loops, both phases and modes, with kick transients
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/scint.sp

* The clocked integrators give the end-of-p2 level of every node that floats at DC. Three
* fixtures per phase then hold the switches static at those levels. A breaks the OTA2 loop at
* its gates (voltage and current injection) and drives each ctrl from a source. B copies A's
* inputs and outputs onto a second pair of OTAs, so its free ctrl is the return of the CM loop
* broken at ctrl. C keeps every loop closed for the kick transients.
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
* v = -1 +1 +1 -1 repeated keeps x1 and x2 bounded with u = 0
Vd d_src 0 pulse(0 {vdd} {1.75*tclk} 100p 100p {2*tclk - 100p} {4*tclk})
Rd d_src d 1k
Vdb db_src 0 pulse({vdd} 0 {1.75*tclk} 100p 100p {2*tclk - 100p} {4*tclk})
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
Vhs1p1 hs1p1 0 0.3 $ hold levels, phase 1 fixtures
Vhs1n1 hs1n1 0 0.3
Vhs2p1 hs2p1 0 0.3
Vhs2n1 hs2n1 0 0.3
Vhc11 hc11 0 0.7
Vhc21 hc21 0 0.7
Vhs1p2 hs1p2 0 0.3 $ hold levels, phase 2 fixtures
Vhs1n2 hs1n2 0 0.3
Vhs2p2 hs2p2 0 0.3
Vhs2n2 hs2n2 0 0.3
Vhc12 hc12 0 0.7
Vhc22 hc22 0 0.7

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

* Floating-node holds, 100 GOhm to a level that is trimmed in the control section until the
* node sits at its transient value: switch junction leakage of a few pA through 100 GOhm would
* otherwise move a summing node by 0.4 V and rail the outputs.
.subckt holds s1p s1n s2p s2n hs1p hs1n hs2p hs2n
R1p s1p hs1p 100G
R1n s1n hs1n 100G
R2p s2p hs2p 100G
R2n s2n hs2n 100G
.ends holds

* FIXTURE A, PHASE 1
XNA1 vfd fcmo fcmi a1s1p a1s1n a1x1p a1x1n a1s2p a1s2n a1x2p a1x2n a1p1 a1p1b a1p2 a1p2b network ph=1
XA1P1 a1s1n a1s1p a1x1p a1x1n a1p1 a1p1b a1p2 a1p2b fcmo fib1 vfd 0 ota1
XA2P1 a1g2p a1g2n a1x2p a1x2n a1p1 a1p1b a1p2 a1p2b fcmo fib2 vfd 0 ota2
Vxp1 a1g2p a1s2n dc 0 ac 0
Vxn1 a1g2n a1s2p dc 0 ac 0
Ixp1 0 a1s2n dc 0 ac 0
Ixn1 0 a1s2p dc 0 ac 0
XHA1 a1s1p a1s1n a1s2p a1s2n hs1p1 hs1n1 hs2p1 hs2n1 holds
Vt1p1 xa1p1.ctrl ct1 dc 0 ac 0
Vt2p1 xa2p1.ctrl ct2 dc 0 ac 0

* FIXTURE A, PHASE 2
XNA2 vfd fcmo fcmi a2s1p a2s1n a2x1p a2x1n a2s2p a2s2n a2x2p a2x2n a2p1 a2p1b a2p2 a2p2b network ph=2
XA1P2 a2s1n a2s1p a2x1p a2x1n a2p1 a2p1b a2p2 a2p2b fcmo fib1 vfd 0 ota1
XA2P2 a2g2p a2g2n a2x2p a2x2n a2p1 a2p1b a2p2 a2p2b fcmo fib2 vfd 0 ota2
Vxp2 a2g2p a2s2n dc 0 ac 0
Vxn2 a2g2n a2s2p dc 0 ac 0
Ixp2 0 a2s2n dc 0 ac 0
Ixn2 0 a2s2p dc 0 ac 0
XHA2 a2s1p a2s1n a2s2p a2s2n hs1p2 hs1n2 hs2p2 hs2n2 holds
Vt1p2 xa1p2.ctrl ct1 dc 0 ac 0
Vt2p2 xa2p2.ctrl ct2 dc 0 ac 0

* FIXTURE B, BOTH PHASES
XB1P1 b1i1p b1i1n b1o1p b1o1n a1p1 a1p1b a1p2 a1p2b fcmo fib1 vfd 0 ota1
Eb1i1p b1i1p 0 a1s1n 0 1
Eb1i1n b1i1n 0 a1s1p 0 1
Eb1o1p b1o1p 0 a1x1p 0 1
Eb1o1n b1o1n 0 a1x1n 0 1
Rb1c1 xb1p1.ctrl hc11 100G
XB2P1 b1i2p b1i2n b1o2p b1o2n a1p1 a1p1b a1p2 a1p2b fcmo fib2 vfd 0 ota2
Eb1i2p b1i2p 0 a1g2p 0 1
Eb1i2n b1i2n 0 a1g2n 0 1
Eb1o2p b1o2p 0 a1x2p 0 1
Eb1o2n b1o2n 0 a1x2n 0 1
Rb1c2 xb2p1.ctrl hc21 100G
XB1P2 b2i1p b2i1n b2o1p b2o1n a2p1 a2p1b a2p2 a2p2b fcmo fib1 vfd 0 ota1
Eb2i1p b2i1p 0 a2s1n 0 1
Eb2i1n b2i1n 0 a2s1p 0 1
Eb2o1p b2o1p 0 a2x1p 0 1
Eb2o1n b2o1n 0 a2x1n 0 1
Rb2c1 xb1p2.ctrl hc12 100G
XB2P2 b2i2p b2i2n b2o2p b2o2n a2p1 a2p1b a2p2 a2p2b fcmo fib2 vfd 0 ota2
Eb2i2p b2i2p 0 a2g2p 0 1
Eb2i2n b2i2n 0 a2g2n 0 1
Eb2o2p b2o2p 0 a2x2p 0 1
Eb2o2n b2o2n 0 a2x2n 0 1
Rb2c2 xb2p2.ctrl hc22 100G

* FIXTURE C, KICKS
* A 1 mV step a side at the OTA2 gates at 20 ns, then 2 fF of charge step into each ctrl at 420 ns
Vkick kick 0 pulse(0 {vdd} 420n 100p 100p 1 2)
XNC1 vfd fcmo fcmi c1s1p c1s1n c1x1p c1x1n c1s2p c1s2n c1x2p c1x2n c1p1 c1p1b c1p2 c1p2b network ph=1
XC1P1 c1s1n c1s1p c1x1p c1x1n c1p1 c1p1b c1p2 c1p2b fcmo fib1 vfd 0 ota1
XC2P1 c1g2p c1g2n c1x2p c1x2n c1p1 c1p1b c1p2 c1p2b fcmo fib2 vfd 0 ota2
Vkp1 c1g2p c1s2n pulse(0 1m 20n 100p 100p 1 2)
Vkn1 c1g2n c1s2p pulse(0 -1m 20n 100p 100p 1 2)
XHC1 c1s1p c1s1n c1s2p c1s2n hs1p1 hs1n1 hs2p1 hs2n1 holds
Rc1c1 xc1p1.ctrl hc11 100G
Rc1c2 xc2p1.ctrl hc21 100G
Ck11 kick xc1p1.ctrl 2f
Ck21 kick xc2p1.ctrl 2f
XNC2 vfd fcmo fcmi c2s1p c2s1n c2x1p c2x1n c2s2p c2s2n c2x2p c2x2n c2p1 c2p1b c2p2 c2p2b network ph=2
XC1P2 c2s1n c2s1p c2x1p c2x1n c2p1 c2p1b c2p2 c2p2b fcmo fib1 vfd 0 ota1
XC2P2 c2g2p c2g2n c2x2p c2x2n c2p1 c2p1b c2p2 c2p2b fcmo fib2 vfd 0 ota2
Vkp2 c2g2p c2s2n pulse(0 1m 20n 100p 100p 1 2)
Vkn2 c2g2n c2s2p pulse(0 -1m 20n 100p 100p 1 2)
XHC2 c2s1p c2s1n c2s2p c2s2n hs1p2 hs1n2 hs2p2 hs2n2 holds
Rc2c1 xc1p2.ctrl hc12 100G
Rc2c2 xc2p2.ctrl hc22 100G
Ck12 kick xc1p2.ctrl 2f
Ck22 kick xc2p2.ctrl 2f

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
+ v(c1s1p) v(c1s1n) v(c1s2p) v(c1s2n) v(c2s1p) v(c2s1n) v(c2s2p) v(c2s2n)
set ota2min = 999
set cm1min = 999
set cm2min = 999
let pass = 0
while pass < 2

* CLOCKED INTEGRATORS
  if pass = 0
    set md = fast
    tran 0.5n 1.031u
    let tend = 16.5*62.5n - 1n
    let tearly = 12.5*62.5n - 1n
  else
    set md = slow
    alterparam tclk=500n
    alterparam fast=0
    reset
    tran 2n 6.25u
    let tend = 12.5*500n - 1n
    let tearly = 8.5*500n - 1n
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
  meas tran vdd_t find v(vsup) at=$&tend
  alter vsup dc = 0
  alter vfix dc = $&vdd_t
  alter @vclk[pulse] = [ 0 0 0 100p 100p 1 2 ]
  alter @vd[pulse] = [ 0 0 0 100p 100p 1 2 ]
  alter @vdb[pulse] = [ 0 0 0 100p 100p 1 2 ]
  alter vfcmo dc = $&vcmo_t
  alter vfcmi dc = $&vcmi_t
  alter vfib1 dc = $&ib1_t
  alter vfib2 dc = $&ib2_t
  alter vct1 dc = $&ctrl1_t
  alter vct2 dc = $&ctrl2_t
  set tplot = $curplot
  setplot const
  let h = vector(12)
  let target = vector(12)
  let err = vector(12)
  setplot $tplot
  let h[0] = sum1p_t
  let target[0] = sum1p_t
  let h[1] = sum1n_t
  let target[1] = sum1n_t
  let h[2] = sum2p_t
  let target[2] = sum2p_t
  let h[3] = sum2n_t
  let target[3] = sum2n_t
  let h[4] = ctrl1_t
  let target[4] = ctrl1_t
  let h[5] = ctrl2_t
  let target[5] = ctrl2_t
  let h[6] = sum1p_t
  let target[6] = sum1p_t
  let h[7] = sum1n_t
  let target[7] = sum1n_t
  let h[8] = sum2p_t
  let target[8] = sum2p_t
  let h[9] = sum2n_t
  let target[9] = sum2n_t
  let h[10] = ctrl1_t
  let target[10] = ctrl1_t
  let h[11] = ctrl2_t
  let target[11] = ctrl2_t

* HOLD TRIM
* Each operating point moves every hold level by its node's error, which removes the leakage drop
  repeat 5
    let hv = h[0]
    alter vhs1p1 dc = $&hv
    let hv = h[1]
    alter vhs1n1 dc = $&hv
    let hv = h[2]
    alter vhs2p1 dc = $&hv
    let hv = h[3]
    alter vhs2n1 dc = $&hv
    let hv = h[4]
    alter vhc11 dc = $&hv
    let hv = h[5]
    alter vhc21 dc = $&hv
    let hv = h[6]
    alter vhs1p2 dc = $&hv
    let hv = h[7]
    alter vhs1n2 dc = $&hv
    let hv = h[8]
    alter vhs2p2 dc = $&hv
    let hv = h[9]
    alter vhs2n2 dc = $&hv
    let hv = h[10]
    alter vhc12 dc = $&hv
    let hv = h[11]
    alter vhc22 dc = $&hv
    op
    let err[0] = v(c1s1p) - target[0]
    let h[0] = h[0] - err[0]
    let err[1] = v(c1s1n) - target[1]
    let h[1] = h[1] - err[1]
    let err[2] = v(c1s2p) - target[2]
    let h[2] = h[2] - err[2]
    let err[3] = v(c1s2n) - target[3]
    let h[3] = h[3] - err[3]
    let err[4] = v(xc1p1.ctrl) - target[4]
    let h[4] = h[4] - err[4]
    let err[5] = v(xc2p1.ctrl) - target[5]
    let h[5] = h[5] - err[5]
    let err[6] = v(c2s1p) - target[6]
    let h[6] = h[6] - err[6]
    let err[7] = v(c2s1n) - target[7]
    let h[7] = h[7] - err[7]
    let err[8] = v(c2s2p) - target[8]
    let h[8] = h[8] - err[8]
    let err[9] = v(c2s2n) - target[9]
    let h[9] = h[9] - err[9]
    let err[10] = v(xc1p2.ctrl) - target[10]
    let h[10] = h[10] - err[10]
    let err[11] = v(xc2p2.ctrl) - target[11]
    let h[11] = h[11] - err[11]
  end
  let hold_err_mv = 1000*vecmax(abs(err))
  echo "hold_error_mv_$md = $&hold_err_mv"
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
  ac dec 20 10k 3g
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
  ac dec 20 10k 3g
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
    meas ac a0 find tdb at=10k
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
  set cplot = $curplot
  setplot const
  let ota = 1
  setplot $cplot
  while ota < 3
    if ota = 1
      alter @vt1p1[acmag] = 1
      alter @vt1p2[acmag] = 1
    else
      alter @vt2p1[acmag] = 1
      alter @vt2p2[acmag] = 1
    end
    ac dec 20 10k 3g
    alter @vt1p1[acmag] = 0
    alter @vt1p2[acmag] = 0
    alter @vt2p1[acmag] = 0
    alter @vt2p2[acmag] = 0
    let k = 1
    while k < 3
      if ota = 1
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
      meas ac a0 find tdb at=10k
      meas ac fu when tdb=0 fall=1
      meas ac ph find tph at=$&fu
      let pm = 0
      if fu > 0
        let pm = 180 + ph
      end
      let fu_mhz = fu/1e6
      set lname = "cm$&ota"
      set lname = "{$lname}_p$&k"
      echo "{$lname}_pm_deg_$md = $&pm"
      echo "{$lname}_ugf_mhz_$md = $&fu_mhz"
      echo "{$lname}_loop_db_$md = $&a0"
      if ota = 1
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
    let ota[0] = ota[0] + 1
  end

* KICKS
  tran 0.2n 0.83u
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
      let tlo = 0
      let thi = 0
      meas tran tlo when e=0.99 cross=last from=$&tstart to=$&tf
      meas tran thi when e=1.01 cross=last from=$&tstart to=$&tf
      let tset = tlo
      if thi > tlo
        let tset = thi
      end
      let tset_ns = 1e9*(tset - t0)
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

  let pass[0] = pass[0] + 1
end

echo "ota2_pm_deg = $ota2min"
echo "cm1_pm_deg = $cm1min"
echo "cm2_pm_deg = $cm2min"
.endc
.end
