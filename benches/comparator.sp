Atrivo comparator: decision time at +-1 mV and +-100 mV, output polarity, offset from a slow ramp
.include ip/comparator.sp
.include ip/dacdrv.sp

.param tclk=62.5n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50

* Decision inputs, one value a cycle, changed while clk is low: -100 mV, then +1, -1, +100, -100 mV
Vip ip_src 0 pwl(0 {vdd/2-50m} {tclk+10n} {vdd/2-50m} {tclk+10.1n} {vdd/2+0.5m} {2*tclk+10n} {vdd/2+0.5m}
+ {2*tclk+10.1n} {vdd/2-0.5m} {3*tclk+10n} {vdd/2-0.5m} {3*tclk+10.1n} {vdd/2+50m} {4*tclk+10n} {vdd/2+50m}
+ {4*tclk+10.1n} {vdd/2-50m})
Vin in_src 0 pwl(0 {vdd/2+50m} {tclk+10n} {vdd/2+50m} {tclk+10.1n} {vdd/2-0.5m} {2*tclk+10n} {vdd/2-0.5m}
+ {2*tclk+10.1n} {vdd/2+0.5m} {3*tclk+10n} {vdd/2+0.5m} {3*tclk+10.1n} {vdd/2-50m} {4*tclk+10n} {vdd/2-50m}
+ {4*tclk+10.1n} {vdd/2+50m})
Rip ip_src inp 50
Rin in_src inn 50

* Offset inputs: -4 mV to +4 mV over 32 cycles, 0.25 mV a cycle, from t = 0
Vop op_src 0 pwl(0 {vdd/2-2m} {32*tclk} {vdd/2+2m})
Von on_src 0 pwl(0 {vdd/2+2m} {32*tclk} {vdd/2-2m})
Rop op_src oinp 50
Ron on_src oinn 50

Vp2d p2d 0 0

* DUT
XCMP inp inn clk q qb vddc 0 comparator
XOFF oinp oinn clk oq oqb vdd 0 comparator

* LOAD
* x2 keeps about 0.2 pF on each input; q carries 50 fF and the DAC driver
Cinp inp 0 0.2p
Cinn inn 0 0.2p
Coinp oinp 0 0.2p
Coinn oinn 0 0.2p
Cq q 0 50f
Coq oq 0 50f
XDAC q qb p2d dp dpb dn dnb vdd 0 dacdrv
XODAC oq oqb p2d odp odpb odn odnb vdd 0 dacdrv

* ANALYSIS
.control
set num_threads=1
save v(vdd) v(clk) v(q) v(oq) i(Vddc)

* DECISION CYCLES
tran 10p 320n
let half = v(vdd)[0]/2
let tclk = 62.5e-9

* decision times from the clk rise to q at half supply
meas tran c1 when v(clk)=$&half rise=2
meas tran c2 when v(clk)=$&half rise=3
meas tran c3 when v(clk)=$&half rise=4
meas tran c4 when v(clk)=$&half rise=5
meas tran q1 when v(q)=$&half rise=1 td=70n
meas tran q2 when v(q)=$&half fall=1 td=130n
meas tran q3 when v(q)=$&half rise=1 td=190n
meas tran q4 when v(q)=$&half fall=1 td=255n
let t_p1mv = 1e9 * (q1 - c1)
let t_m1mv = 1e9 * (q2 - c2)
let t_p100mv = 1e9 * (q3 - c3)
let t_m100mv = 1e9 * (q4 - c4)
let decision_ns = (t_p1mv + t_m1mv + abs(t_p1mv - t_m1mv)) / 2
let large_ns = (t_p100mv + t_m100mv + abs(t_p100mv - t_m100mv)) / 2

* polarity: q at the end of each evaluation against the sign of the input
meas tran v0 find v(q) at=60n
meas tran v1 find v(q) at=122n
meas tran v2 find v(q) at=185n
meas tran v3 find v(q) at=247n
meas tran v4 find v(q) at=310n
let polarity_errors = (v0 gt half) + (v1 lt half) + (v2 gt half) + (v3 lt half) + (v4 gt half)

* supply current of the decision copy over four cycles at 16 MHz
let iddc = -i(Vddc)
meas tran idd_avg avg iddc from=62.5n to=312.5n
let idd_ua = 1e6 * idd_avg

echo "t_p1mv_ns = $&t_p1mv"
echo "t_m1mv_ns = $&t_m1mv"
echo "t_p100mv_ns = $&t_p100mv"
echo "t_m100mv_ns = $&t_m100mv"
echo "decision_ns = $&decision_ns"
echo "large_ns = $&large_ns"
echo "polarity_errors = $&polarity_errors"
echo "idd_ua = $&idd_ua"

* OFFSET RAMP
* The ramp needs only the sign of each decision, so it runs on its own at a 1 ns step;
* the decision times above need the 10 ps step.
tran 1n 2.05u
let half = v(vdd)[0]/2
let tclk = 62.5e-9
* offset: input at the first clk rise where oq goes high, less half a step
meas tran tq when v(oq)=$&half rise=1 td=40n
let ncycle = floor((tq - tclk/2) / tclk)
* the ramp passes -4 + 0.25 (n + 0.5) mV at the n-th clk rise; the threshold lies half a step below
let offset_mv = 0.25 * ncycle - 4
echo "offset_mv = $&offset_mv"
.endc
.end
