Atrivo OTA1 against the plain-mirror fixture: p2 loop phase margin, unity-gain frequency and kick damping, both modes
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp
.include benches/fixtures/ota1_plain.sp

* Each network is the first two integrators held in p2, with its own bias, loop break and DC holds.
* The holds are 1 GOhm, which neither the crossovers nor the kick can see. An inductive hold stalls the
* time step of the kick.
* The kick is a 10 mV differential step on the references, which Cs1 passes to x1 as 2.5 mV.
.param fast=1 kick=0

.subckt net_fdcm vdd mode vrefp vrefn vinp vinn d db p1 p1b p1d p1db p2 p2b p2d p2db x1p x1n
+ sum1p sum1n g1p g1n
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 scint
XOTA1 g1p g1n x1p x1n p1 p1b p2 p2b vcmo ib1 vdd 0 ota1
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ib2 vdd 0 ota2
XDAC d db p2d dp dpb dn dnb vdd 0 dacdrv
Ccmpp x2p 0 20f
Ccmpn x2n 0 20f
Rh1p sum1p vcmi 1G
Rh1n sum1n vcmi 1G
Rh2p sum2p vcmi 1G
Rh2n sum2n vcmi 1G
Bc1 c1 0 V = v(ib1) + (v(x1p) + v(x1n))/2 - v(vcmo)
Rc1 xota1.ctrl c1 1G
Bc2 c2 0 V = v(ib2) + (v(x2p) + v(x2n))/2 - v(vcmo)
Rc2 xota2.ctrl c2 1G
.ends net_fdcm

.subckt net_plain vdd mode vrefp vrefn vinp vinn d db p1 p1b p1d p1db p2 p2b p2d p2db x1p x1n
+ sum1p sum1n g1p g1n
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 scint
XOTA1 g1p g1n x1p x1n p1 p1b p2 p2b vcmo ib1 vdd 0 ota1_plain
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ib2 vdd 0 ota2
XDAC d db p2d dp dpb dn dnb vdd 0 dacdrv
Ccmpp x2p 0 20f
Ccmpn x2n 0 20f
Rh1p sum1p vcmi 1G
Rh1n sum1n vcmi 1G
Rh2p sum2p vcmi 1G
Rh2n sum2n vcmi 1G
Bc1 c1 0 V = v(ib1) + (v(x1p) + v(x1n))/2 - v(vcmo)
Rc1 xota1.ctrl c1 1G
Bc2 c2 0 V = v(ib2) + (v(x2p) + v(x2n))/2 - v(vcmo)
Rc2 xota2.ctrl c2 1G
.ends net_plain

* SUPPLIES
Vsup vdd 0 {vdd}
Vrp vrp_sum 0 pwl(0 0.85 50n 0.85 50.1n {0.85 + 0.005*kick})
Vrn vrn_sum 0 pwl(0 0.35 50n 0.35 50.1n {0.35 - 0.005*kick})
Rrpa vrp_sum vrefp_a 50
Rrna vrn_sum vrefn_a 50
Rrpb vrp_sum vrefp_b 50
Rrnb vrn_sum vrefn_b 50
Vip vip_src 0 0.6
Ripa vip_src vinp_a 50
Rima vip_src vinn_a 50
Ripb vip_src vinp_b 50
Rimb vip_src vinn_b 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
Vd d 0 {vdd}
Vdb db 0 0
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2d p2d 0 {vdd}
Vp2db p2db 0 0

* DUT
XA vdd mode vrefp_a vrefn_a vinp_a vinn_a d db p1 p1b p1d p1db p2 p2b p2d p2db x1p_a x1n_a
+ sum1p_a sum1n_a g1p_a g1n_a net_fdcm
XB vdd mode vrefp_b vrefn_b vinp_b vinn_b d db p1 p1b p1d p1db p2 p2b p2d p2db x1p_b x1n_b
+ sum1p_b sum1n_b g1p_b g1n_b net_plain

* LOAD
* the switched-capacitor network and the comparator load sit inside each network

* LOOP BREAK
* Middlebrook double injection at the OTA1 gates
Vjpa g1p_a sum1n_a dc 0 ac 0.5
Vjna g1n_a sum1p_a dc 0 ac 0.5 180
Ijpa 0 g1p_a dc 0 ac 0
Ijna 0 g1n_a dc 0 ac 0 180
Vjpb g1p_b sum1n_b dc 0 ac 0.5
Vjnb g1n_b sum1p_b dc 0 ac 0.5 180
Ijpb 0 g1p_b dc 0 ac 0
Ijnb 0 g1n_b dc 0 ac 0 180

* ANALYSIS
.control
set num_threads=1
save v(sum1p_a) v(sum1n_a) v(g1p_a) v(g1n_a) v(x1p_a) v(x1n_a) i(vjpa) i(vjna)
+ v(sum1p_b) v(sum1n_b) v(g1p_b) v(g1n_b) v(x1p_b) v(x1n_b) i(vjpb) i(vjnb)
set duts = ( fdcm plain )
foreach fastmode 1 0
  if $fastmode = 1
    set mode = fast
    set tstop = 150n
    set tfinal = 130n
  else
    set mode = slow
    set tstop = 300n
    set tfinal = 260n
  end
  alterparam fast=$fastmode
  alterparam kick=0
  reset

  * voltage injection
  alter vjpa acmag=0.5
  alter vjna acmag=0.5
  alter vjpb acmag=0.5
  alter vjnb acmag=0.5
  alter ijpa acmag=0
  alter ijna acmag=0
  alter ijpb acmag=0
  alter ijnb acmag=0
  ac dec 50 1k 5g
  let tva = -(v(sum1n_a) - v(sum1p_a))/(v(g1p_a) - v(g1n_a))
  let tvb = -(v(sum1n_b) - v(sum1p_b))/(v(g1p_b) - v(g1n_b))
  set vplot = $curplot

  * current injection
  * The operating point is found afresh after a reset; without it, the second AC pass's transient
  * operating point stops at "timestep too small" on the extracted OTA1.
  reset
  alter vjpa acmag=0
  alter vjna acmag=0
  alter vjpb acmag=0
  alter vjnb acmag=0
  alter ijpa acmag=0.5
  alter ijna acmag=0.5
  alter ijpb acmag=0.5
  alter ijnb acmag=0.5
  ac dec 50 1k 5g
  foreach k 1 2
    set dut = $duts[$k]
    if $k = 1
      let tv = {$vplot}.tva
      let iy = i(vjpa) - i(vjna)
    else
      let tv = {$vplot}.tvb
      let iy = i(vjpb) - i(vjnb)
    end
    let ti = iy/(1 - iy)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tdb=0
    meas ac phu find tph at=$&fu
    let pm = 180 + phu
    let ugf = fu/1e6
    echo "pm_{$dut}_{$mode}_deg = $&pm"
    echo "ugf_{$dut}_{$mode}_mhz = $&ugf"
  end

  * kick transient
  alter vjpa acmag=0
  alter vjna acmag=0
  alter vjpb acmag=0
  alter vjnb acmag=0
  alter ijpa acmag=0
  alter ijna acmag=0
  alter ijpb acmag=0
  alter ijnb acmag=0
  alterparam kick=1
  reset
  tran 10p $tstop
  foreach k 1 2
    set dut = $duts[$k]
    if $k = 1
      let x1 = v(x1p_a) - v(x1n_a)
    else
      let x1 = v(x1p_b) - v(x1n_b)
    end
    meas tran x_start find x1 at=49n
    meas tran x_end avg x1 from=$tfinal to=$tstop
    let step = x_end - x_start
    * overshoot counts once x1 is halfway, past the feedthrough of the kick
    let x_half = x_start + step/2
    meas tran t_half when x1=$&x_half cross=1 from=50.5n
    let along = x1*step/abs(step)
    meas tran along_peak max along from=$&t_half to=$tstop
    let overshoot = 100*(along_peak - x_end*step/abs(step))/abs(step)
    let err = abs(x1 - x_end) - 0.01*abs(step)
    meas tran t_settle when err=0 cross=last from=50.5n
    let settle = (t_settle - 50n)/1n
    echo "overshoot_{$dut}_{$mode}_pct = $&overshoot"
    echo "settle1pct_{$dut}_{$mode}_ns = $&settle"
  end
end
.endc
.end
