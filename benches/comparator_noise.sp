Atrivo comparator input-referred noise, estimate: input-pair .noise at the start of evaluation over the integration window
.include ip/comparator.sp
.include ip/dacdrv.sp

.param tclk=62.5n

* SUPPLIES
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50

* WINDOW COPY
* Clocked at 16 MHz with +1 mV, as in the decision bench
Vip ip_src 0 {vdd/2 + 0.5m}
Vin in_src 0 {vdd/2 - 0.5m}
Rip ip_src inp 50
Rin in_src inn 50
Cinp inp 0 0.2p
Cinn inn 0 0.2p
Vp2d p2d 0 0
XCMP inp inn clk q qb vdd 0 comparator
Cq q 0 50f
XDAC q qb p2d dp dpb dn dnb vdd 0 dacdrv

* NOISE COPY
* CLK is held high and dp, dn are held at VDD through 1 kH, so the operating point is the
* first instant of evaluation: input pair saturated at its full current, latch off. The
* inductors carry the drain current at DC and are open in the noise band.
Vnip ninp 0 dc {vdd/2} ac 1
Vnin ninn 0 dc {vdd/2}
Vnclk nclk 0 {vdd}
XNOISE ninp ninn nclk nq nqb vdd 0 comparator
Lholdp xnoise.dp vdd 1k
Lholdn xnoise.dn vdd 1k

* KLU gives wrong .noise results, so the sparse solver is selected.
.options sparse

* ANALYSIS
.control
set num_threads=1

* DENSITY
* Below 1 kHz the flicker noise acts as a slowly moving offset and is left out.
noise v(xnoise.dp, xnoise.dn) Vnip dec 20 1k 100G
setplot noise1
let density = inoise_spectrum^2

* INTEGRATION WINDOW
* The input pair integrates onto dp and dn until they have fallen about one NMOS threshold,
* taken as half the supply, where the cross-coupled NMOS pair starts to regenerate.
save v(clk) v(xcmp.dp) v(xcmp.dn) v(vdd)
* The noise copy is held at the first instant of evaluation, where its latch is metastable, and with the
* drawn comparator's wiring that stalls the transient ("timestep too small" on xnoise.sn). It rests in
* reset for the transient.
alter vnclk dc=0
tran 10p 125n
let half = v(vdd)[0]/2
let vdrain = (v(xcmp.dp) + v(xcmp.dn))/2
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_fall when vdrain=$&half fall=1 td=$&t_clk
let t_int = t_fall - t_clk
let t_int_ns = 1e9*t_int
set t_int = "$&t_int"
set t_int_ns = "$&t_int_ns"

* INPUT-REFERRED NOISE
* density weighted by the integrator over t_int, (sin(pi f t)/(pi f t))^2
setplot noise1
let x = pi*frequency*$t_int
let window = (sin(x)/x)^2
let variance = integ(density*window)
let n = length(variance)
let noise_uv = 1e6*sqrt(variance[n-1])
let density_nv = 1e9*sqrt(density[120])

echo "t_int_ns = $t_int_ns"
echo "density_1g_nv = $&density_nv"
echo "noise_uv = $&noise_uv"
.endc
.end
