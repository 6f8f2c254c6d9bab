Atrivo whole modulator on transistors, fast mode, 20 start-up and 200 measured cycles at a DC input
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

.param uin=-0.5 tclk=62.5n fast=1
.include benches/modulator.inc

* ANALYSIS
.control
set num_threads=1
save v(clk) v(bs) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vsup) i(vsup) i(vrp) i(vrn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p1) v(xdut.p2)
+ v(xdut.xsc.xint2.b2p) v(xdut.xsc.xint2.b2n)
* The plain operating point search fails at ss_cold, so ngspice finds it by a transient with the
* supplies ramped over 2 us in 2 ns steps (optran); the 20 start-up cycles then run from that operating point.
* 10 ns steps stopped the ramp with "timestep too small" in most mismatch samples.
optran 0 0 0 2n 6u 2u
* reltol 3e-4 here reads the same bitstream and power as 1e-4 and the Cs2 sample error within 0.05 mV
* (tt 0.268 against 0.220 mV, ss_cold 0.076 against 0.100 mV, extracted OTA1) at about 60 % of the CPU time.
option reltol=3e-4
tran 0.5n 13.8u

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
meas tran psupply avg psup from=1.25u to=13.75u
meas tran irefp avg i(vrp) from=1.25u to=13.75u
meas tran irefn avg i(vrn) from=1.25u to=13.75u
let power_mw = psupply*1e3
let pref_mw = -(irefp*0.85 + irefn*0.35)*1e3
echo "power_mw = $&power_mw"
echo "pref_mw = $&pref_mw"

* Cs2 sample error: differential bottom-plate voltage minus x1 as the top plate opens (p1 falls), every
* tenth measured cycle. The common-mode part is top-plate charge injection, which the differential path rejects.
* It is read where p1 starts to fall (95 % of the supply). A time passed through $& keeps six digits, so
* "0.1 ns before the p1 midpoint" snapped to a 0.1 ns grid after 10 us and sometimes fell inside the edge,
* where the top-plate switch's kick reads as up to 0.9 mV at ss_hot.
let e2 = v(xdut.xsc.xint2.b2p) - v(xdut.xsc.xint2.b2n) - x1
let edge = 0.95*v(vsup)[0]
let worst = 0
let cycle = 30
while cycle <= 220
  meas tran sample find e2 when v(xdut.p1)=$&edge fall=$&cycle
  if abs(sample) > worst
    let worst = abs(sample)
  end
  let cycle = cycle + 10
end
let cs2_error_mv = worst*1e3
echo "cs2_error_mv = $&cs2_error_mv"
.endc
.end
