* First integrator network: Cs1, Ci1, the resonator capacitor Cg and their switches, both sides.
* sum1p feeds x1p through Ci1 and connects to OTA1's inn (likewise sum1n to inp).

* SWITCHES
* Each role is its own subcircuit, so the switch bench measures exactly these devices.
* Node ranges at ss_cold (1.08 V, -20 C) from the switch bench: see the design notes.

* VIN to the Cs1 bottom plate, 0.35 to 0.85 V; L = 0.3u lowers Vth so the mid-range dip stays small
.subckt sw_vin a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XMP a onb b vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
.ends sw_vin

* Bottom plate to VREFP (0.85 V): PMOS alone, 0.26 kOhm a 20u at ss_cold
.subckt sw_refp a b onb vdd
XMP a onb b vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
.ends sw_refp

* Bottom plate to VREFN (0.35 V): NMOS alone
.subckt sw_refn a b on vss
XMN a on b vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
.ends sw_refn

* Cs1 top plate at VCMI (0.30 V); in series with Cs1 in p2, so it counts in the 1 ns R x C
.subckt sw_top a b on vss
XMN a on b vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
.ends sw_top

* Resonator capacitor switches, 5.2 fF behind them, so small devices do
.subckt sw_cg a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP a onb b vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sw_cg

* CAPACITORS
* Unit MIMs, repeated instead of scaled, so the ratios hold over the MIM corners.
* 25.8u square: 998.5 fF area + 4.1 fF edge = 1.003 pF
.subckt cunit1 top bot
XC top bot cap_cmim w=25.8u l=25.8u
.ends cunit1

.subckt int1 vinp vinn vrefp vrefn vcmi vcmo x2p x2n sum1p sum1n x1p x1n
+ p1 p2 p1d p1db p2d p2db dp dpb dn dnb vdd vss

* P SIDE
XSVINP vinp b1p p1d p1db vdd vss sw_vin
XSRPP b1p vrefp dpb vdd sw_refp
XSRNP b1p vrefn dn vss sw_refn
XCS1P t1p b1p cunit1
XSTCP t1p vcmi p1 vss sw_top
XSTSP t1p sum1p p2 vss sw_top
* Ci1 = 4 Cs1: a1 = 1/4
XCI1P1 sum1p x1p cunit1
XCI1P2 sum1p x1p cunit1
XCI1P3 sum1p x1p cunit1
XCI1P4 sum1p x1p cunit1

* N SIDE
XSVINN vinn b1n p1d p1db vdd vss sw_vin
XSRPN b1n vrefp dnb vdd sw_refp
XSRNN b1n vrefn dp vss sw_refn
XCS1N t1n b1n cunit1
XSTCN t1n vcmi p1 vss sw_top
XSTSN t1n sum1n p2 vss sw_top
XCI1N1 sum1n x1n cunit1
XCI1N2 sum1n x1n cunit1
XCI1N3 sum1n x1n cunit1
XCI1N4 sum1n x1n cunit1

* RESONATOR
* Cg samples x2p and shares Cs1n's top plate, so its charge lands on sum1n: x1 loses g x2.
* 1.79u square: 5.0 fF, and its bottom-plate route adds 0.26 fF onto its own t1 in the layout, so
* g = 5.2 fF / 4.0 pF = 0.0013, below the SQNR optimum to narrow the dead band
XCGP t1n bgp cap_cmim w=1.79u l=1.79u
XSGXP x2p bgp p1d p1db vdd vss sw_cg
XSGCP vcmo bgp p2d p2db vdd vss sw_cg
XCGN t1p bgn cap_cmim w=1.79u l=1.79u
XSGXN x2n bgn p1d p1db vdd vss sw_cg
XSGCN vcmo bgn p2d p2db vdd vss sw_cg

.ends int1
