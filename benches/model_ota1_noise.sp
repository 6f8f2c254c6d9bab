Atrivo OTA1 input-referred noise, open loop with its bias and CMFB, estimate from .noise, for the model
.include ip/bias.sp
.include ip/ota1.sp
.include ip/cmfb.sp

.param fast=1

* SUPPLIES AND BIAS
* IB2 has no OTA2 here, so a resistor to VDD takes its current
Vsup vdd 0 {vdd}
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
Rib2 ib2 vdd 20k
* phases held in p2, the integrating phase
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

* DUT
* Both inputs at VCMI; the noise is referred to a 1 V swing on one input, which is 1 V differential.
Vjp inp vcmi dc 0 ac 1
Vjn inn vcmi dc 0
XOTA1 inp inn x1p x1n p1 p1b p2 p2b vcmo ib1 vdd 0 ota1

* LOAD
* about the p2 load of the first integrator
Clp x1p 0 1.3p
Cln x1n 0 1.3p

* DC HOLD
* The CMFB control node sees only capacitors and gates at DC. It is held through 1 GH at
* vbref + (output CM - VCMO), the state its CMFB capacitors settle to.
Bc1 c1 0 V = v(ib1) + (v(x1p) + v(x1n))/2 - v(vcmo)
Lc1 xota1.ctrl c1 1G

* KLU gives wrong .noise results, so the sparse solver is selected.
.options sparse

* ANALYSIS
* The switches of the integrators are left out: their noise is sampled kT/C, which the model adds itself.
.control
set num_threads=1
op
let out_cm = (v(x1p) + v(x1n))/2
let out_diff = v(x1p) - v(x1n)
echo "out_cm_v = $&out_cm"
echo "out_diff_v = $&out_diff"
noise v(x1p, x1n) Vjp dec 10 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.dat inoise_spectrum
let points = length(inoise_spectrum)
let density_1k_nv = 1e9*inoise_spectrum[30]
let density_1m_nv = 1e9*inoise_spectrum[60]
echo "noise_points = $&points"
echo "density_1k_nv = $&density_1k_nv"
echo "density_1m_nv = $&density_1m_nv"
.endc
.end
