* OTA1 loop network shared by the pm_fast, pm_slow and model_ota1_noise decks, which set fast and the phase levels.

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
