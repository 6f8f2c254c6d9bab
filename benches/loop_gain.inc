* OTA1 loop-gain network shared by the pm_fast and pm_slow decks, which set fast and the phase levels.

* SUPPLIES
Vsup vdd 0 {vdd}
Vrp vrp_src 0 0.85
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.35
Rrn vrn_src vrefn 50
Vip vip_src 0 0.6
Rip vip_src vinp 50
Vim vim_src 0 0.6
Rim vim_src vinn 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
Vd d 0 {vdd}
Vdb db 0 0
Vp1 p1 0 {ph1*vdd}
Vp1b p1b 0 {(1-ph1)*vdd}
Vp1d p1d 0 {ph1d*vdd}
Vp1db p1db 0 {(1-ph1d)*vdd}
Vp2 p2 0 {ph2*vdd}
Vp2b p2b 0 {(1-ph2)*vdd}
Vp2d p2d 0 {ph2d*vdd}
Vp2db p2db 0 {(1-ph2d)*vdd}

* DUT
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 scint
XOTA1 g1p g1n x1p x1n p1 p1b p2 p2b vcmo ib1 vdd 0 ota1
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ib2 vdd 0 ota2
XDAC d db p2d dp dpb dn dnb vdd 0 dacdrv

* LOAD
* the comparator on x2; the switched capacitors are in the DUT
Ccmpp x2p 0 20f
Ccmpn x2n 0 20f

* LOOP BREAK
* Middlebrook's double injection at the OTA1 gates: a voltage run, then a current run, so the reading
* holds where the gate impedance is not small against the summing node (the p1 loop)
Vjp g1p sum1n dc 0 ac 0.5
Vjn g1n sum1p dc 0 ac 0.5 180
Ijp 0 g1p dc 0 ac 0
Ijn 0 g1n dc 0 ac 0 180

* DC HOLDS
* The summing nodes and the CMFB control nodes only see capacitors and gates at DC. A few pA of gate
* leakage moves a 100 GOhm hold by 0.4 V, so each is held through 1 GH instead (6 TOhm at 1 kHz, the
* lowest frequency read). The summing nodes go to VCMI, where every p2 leaves them. Each control node
* goes to vbref + (output CM - VCMO), the state that the CMFB capacitors reach after their refresh.
Lh1p sum1p vcmi 1G
Lh1n sum1n vcmi 1G
Lh2p sum2p vcmi 1G
Lh2n sum2n vcmi 1G
Bc1 c1 0 V = v(ib1) + (v(x1p) + v(x1n))/2 - v(vcmo)
Lc1 xota1.ctrl c1 1G
Bc2 c2 0 V = v(ib2) + (v(x2p) + v(x2n))/2 - v(vcmo)
Lc2 xota2.ctrl c2 1G

* ANALYSIS
.control
set num_threads=1
save v(sum1p) v(sum1n) v(g1p) v(g1n) v(x1p) v(x1n) v(vcmo) v(vcmi) i(vjp) i(vjn)
set pm_names = ( pm_p2_deg pm_p2_cs2_deg pm_p1_cs2_deg )
set ugf_names = ( ugf_p2_mhz ugf_p2_cs2_mhz ugf_p1_cs2_mhz )
set sum_names = ( sum_cm_p2_v sum_cm_p2_cs2_v sum_cm_p1_cs2_v )
set out_names = ( out_cm_p2_v out_cm_p2_cs2_v out_cm_p1_cs2_v )
set pm_low = 1000
set ugf_low = 0
let loop = 0
while loop < 3
  if loop = 0
    alterparam ph1=0
    alterparam ph1d=0
    alterparam ph2=1
    alterparam ph2d=1
  end
  if loop = 1
    alterparam ph1=0
    alterparam ph1d=1
    alterparam ph2=1
    alterparam ph2d=0
  end
  if loop = 2
    alterparam ph1=1
    alterparam ph1d=1
    alterparam ph2=0
    alterparam ph2d=0
  end
  reset
  let index = loop + 1

  op
  let sum_cm = (v(sum1p) + v(sum1n))/2
  let out_cm = (v(x1p) + v(x1n))/2
  let vcmo_v = v(vcmo)
  let vcmi_v = v(vcmi)
  echo "$sum_names[$&index] = $&sum_cm"
  echo "$out_names[$&index] = $&out_cm"
  if loop = 0
    echo "vcmo_v = $&vcmo_v"
    echo "vcmi_v = $&vcmi_v"
  end

  * voltage injection
  alter vjp acmag=0.5
  alter vjn acmag=0.5
  alter ijp acmag=0
  alter ijn acmag=0
  ac dec 50 1k 5g
  let tv = -(v(sum1n) - v(sum1p))/(v(g1p) - v(g1n))
  set vplot = $curplot

  * current injection
  alter vjp acmag=0
  alter vjn acmag=0
  alter ijp acmag=0.5
  alter ijn acmag=0.5
  ac dec 50 1k 5g
  let iy = i(vjp) - i(vjn)
  let ti = iy/(1 - iy)
  let tvc = {$vplot}.tv
  let t = (tvc*ti - 1)/(tvc + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac dc_db find tdb at=1k
  meas ac fu when tdb=0
  meas ac phu find tph at=$&fu
  let fpast = 1.5*fu
  meas ac hf_db max tdb from=$&fpast to=5e9
  let pm = 180 + phu
  let ugf = fu/1e6
  echo "$pm_names[$&index] = $&pm"
  echo "$ugf_names[$&index] = $&ugf"
  echo "low-frequency loop gain $&dc_db dB, highest above 1.5 x ugf $&hf_db dB"
  if pm < $pm_low
    set pm_low = "$&pm"
    set ugf_low = "$&ugf"
  end
  let loop = loop + 1
end

echo "pm_deg = $pm_low"
echo "ugf_mhz = $ugf_low"
.endc
