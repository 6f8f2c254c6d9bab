Atrivo switch bench: on-resistance over each node range and the R x C of each p2 path
.include ip/int1.sp
.include ip/int2.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vx x 0 0.5

* DUT
* Every switch is on; each sees x on one side and x - 1 mV on the other.
Vvin x avin 1m
XSVIN avin x vdd 0 vdd 0 sw_vin
Vrefp x arefp 1m
XSREFP arefp x 0 vdd sw_refp
Vrefn x arefn 1m
XSREFN arefn x vdd 0 sw_refn
Vtop x atop 1m
XSTOP atop x vdd 0 sw_top
Vtop2 x atop2 1m
XSTOP2 atop2 x vdd 0 sw_top2
Vmid x amid 1m
XSMID amid x vdd 0 vdd 0 sw_mid
Vcg x acg 1m
XSCG acg x vdd 0 vdd 0 sw_cg
Vdac2p x adac2p 1m
XSDAC2P adac2p x 0 vdd sw_dac2p
Vdac2n x adac2n 1m
XSDAC2N adac2n x vdd 0 sw_dac2n

* ANALYSIS
.control
set num_threads=1
dc Vx 0 1.32 0.01
let supply = v(vdd)[0]
let vcmo = supply/2
let mid_lo = vcmo - 0.25
let mid_hi = vcmo + 0.25
let cg_lo = vcmo - 0.15
let cg_hi = vcmo + 0.15

let rvin = 1m/abs(i(vvin))
let rrefp = 1m/abs(i(vrefp))
let rrefn = 1m/abs(i(vrefn))
let rtop = 1m/abs(i(vtop))
let rtop2 = 1m/abs(i(vtop2))
let rmid = 1m/abs(i(vmid))
let rcg = 1m/abs(i(vcg))
let rdac2p = 1m/abs(i(vdac2p))
let rdac2n = 1m/abs(i(vdac2n))

* input switch, full scale and -6 dBFS
meas dc vin_max max rvin from=0.35 to=0.85
meas dc vin_min min rvin from=0.35 to=0.85
meas dc vin6_max max rvin from=0.475 to=0.725
meas dc vin6_min min rvin from=0.475 to=0.725
* references and VCMI
meas dc refp_at find rrefp at=0.85
meas dc refn_at find rrefn at=0.35
meas dc top_max max rtop from=0.25 to=0.35
meas dc top2_max max rtop2 from=0.25 to=0.35
meas dc dac2p_at find rdac2p at=0.85
meas dc dac2n_at find rdac2n at=0.35
* mid-supply gates over the x1 and x2 swings
meas dc mid_max max rmid from=$&mid_lo to=$&mid_hi
meas dc cg_max max rcg from=$&cg_lo to=$&cg_hi

let k = 1e-3
let ron_vin_max_kohm = vin_max*k
let ron_vin_spread_kohm = (vin_max - vin_min)*k
let ron_vin6_spread_kohm = (vin6_max - vin6_min)*k
let ron_refp_kohm = refp_at*k
let ron_refn_kohm = refn_at*k
let ron_top_kohm = top_max*k
let ron_top2_kohm = top2_max*k
let ron_mid_max_kohm = mid_max*k
let ron_cg_max_kohm = cg_max*k
let ron_dac2p_kohm = dac2p_at*k
let ron_dac2n_kohm = dac2n_at*k
echo "ron_vin_max_kohm = $&ron_vin_max_kohm"
echo "ron_vin_spread_kohm = $&ron_vin_spread_kohm"
echo "ron_vin6_spread_kohm = $&ron_vin6_spread_kohm"
echo "ron_refp_kohm = $&ron_refp_kohm"
echo "ron_refn_kohm = $&ron_refn_kohm"
echo "ron_top_kohm = $&ron_top_kohm"
echo "ron_top2_kohm = $&ron_top2_kohm"
echo "ron_mid_max_kohm = $&ron_mid_max_kohm"
echo "ron_cg_max_kohm = $&ron_cg_max_kohm"
echo "ron_dac2p_kohm = $&ron_dac2p_kohm"
echo "ron_dac2n_kohm = $&ron_dac2n_kohm"

* p2 paths: the bench reference source is 50 Ohm
let tau_cs1_refp_ns = (refp_at + top_max + 50)*1.003p/1n
let tau_cs1_refn_ns = (refn_at + top_max + 50)*1.003p/1n
let tau_cd2_refp_ns = (dac2p_at + top2_max + 50)*0.123p/1n
let tau_cs2_ns = (mid_max + top2_max)*0.248p/1n
let tau_cg_ns = (cg_max + top_max)*6.3f/1n
let tau_p1_vin_ns = (vin_max + top_max + 50)*1.003p/1n
echo "tau_cs1_refp_ns = $&tau_cs1_refp_ns"
echo "tau_cs1_refn_ns = $&tau_cs1_refn_ns"
echo "tau_cd2_refp_ns = $&tau_cd2_refp_ns"
echo "tau_cs2_ns = $&tau_cs2_ns"
echo "tau_cg_ns = $&tau_cg_ns"
echo "tau_p1_vin_ns = $&tau_p1_vin_ns"
.endc
.end
