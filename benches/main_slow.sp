Atrivo whole modulator on transistors, slow mode, 20 start-up and 200 measured cycles at a DC input
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/comparator.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp
.include ip/atrivo.sp

.param uin=0.3 tclk=500n fast=0
.include benches/modulator.inc

* ANALYSIS
.control
set num_threads=1
save v(clk) v(bs) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vsup) i(vsup) i(vrp) i(vrn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p1) v(xdut.p2)
* The plain operating point search fails in slow mode, so ngspice finds it by a transient with the
* supplies ramped over 4 us in 1 ns steps (optran); the 20 start-up cycles then run from there.
optran 0 0 0 1n 10u 4u
* reltol 1e-3 here reads the same bitstream mean and power as the 1e-4 of the other decks (tt, extracted
* OTA1: 3.08e-5 against 3.19e-5 FS error, 0.20707 against 0.20706 mW) at about half the CPU time.
option reltol=1e-3
tran 2n 110.4u

let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata bitstream.dat v(clk) v(bs) vin vref
wrdata states.dat v(clk) v(xdut.p1) v(xdut.p2) x1 x2 v(bs)

* power over the 200 measured cycles
let psup = -i(vsup)*v(vsup)
meas tran psupply avg psup from=10u to=110u
meas tran irefp avg i(vrp) from=10u to=110u
meas tran irefn avg i(vrn) from=10u to=110u
let power_mw = psupply*1e3
let pref_mw = -(irefp*0.85 + irefn*0.35)*1e3
echo "power_mw = $&power_mw"
echo "pref_mw = $&pref_mw"
.endc
.end
