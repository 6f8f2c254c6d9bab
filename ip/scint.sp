* Atrivo switched-capacitor network: both integrators, DACs and resonator.
* sum1p feeds x1p through Ci1 and connects to OTA1's inn (likewise sum1n to inp, sum2p/sum2n to OTA2).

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

* Second-stage top plates at VCMI, 0.37 pF behind them
.subckt sw_top2 a b on vss
XMN a on b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends sw_top2

* Mid-supply transmission gate (x1 and VCMO into Cs2, VCMO into Cd2); L = 0.3u against the dead band at ss_cold
.subckt sw_mid a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP a onb b vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
.ends sw_mid

* Resonator capacitor switches, 6.4 fF behind them, so small devices do
.subckt sw_cg a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP a onb b vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sw_cg

* Second-stage DAC, 0.125 pF
.subckt sw_dac2p a b onb vdd
XMP a onb b vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends sw_dac2p

.subckt sw_dac2n a b on vss
XMN a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sw_dac2n

* CAPACITORS
* Unit MIMs, repeated instead of scaled, so the ratios hold over the MIM corners.
* 25.8u square: 998.5 fF area + 4.1 fF edge = 1.003 pF
.subckt cunit1 top bot
XC top bot cap_cmim w=25.8u l=25.8u
.ends cunit1

* 12.8u square: 0.248 pF, Cs2 and half of Ci2
.subckt cunit2 top bot
XC top bot cap_cmim w=12.8u l=12.8u
.ends cunit2

.subckt scint vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss

* FIRST INTEGRATOR, P SIDE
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

* FIRST INTEGRATOR, N SIDE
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
* 1.83u square: 5.2 fF, g = 5.2 fF / 4.0 pF = 0.0013, below the SQNR optimum to narrow the dead band
XCGP t1n bgp cap_cmim w=1.83u l=1.83u
XSGXP x2p bgp p1d p1db vdd vss sw_cg
XSGCP vcmo bgp p2d p2db vdd vss sw_cg
XCGN t1p bgn cap_cmim w=1.83u l=1.83u
XSGXN x2n bgn p1d p1db vdd vss sw_cg
XSGCN vcmo bgn p2d p2db vdd vss sw_cg

* SECOND INTEGRATOR, P SIDE
XSXP x1p b2p p1d p1db vdd vss sw_mid
XSCMP vcmo b2p p2d p2db vdd vss sw_mid
XCS2P t2p b2p cunit2
* Cd2 = Cs2/2; it rests at VCMO in p1, so only the difference VREFP - VREFN reaches x2
XCD2P t2p d2p cap_cmim w=9u l=9u
XSDCP vcmo d2p p1d p1db vdd vss sw_mid
XSDPP d2p vrefp dpb vdd sw_dac2p
XSDNP d2p vrefn dn vss sw_dac2n
XST2CP t2p vcmi p1 vss sw_top2
XST2SP t2p sum2p p2 vss sw_top2
* Ci2 = 2 Cs2: b2 = 1/2, c2 = 1/4
XCI2P1 sum2p x2p cunit2
XCI2P2 sum2p x2p cunit2

* SECOND INTEGRATOR, N SIDE
XSXN x1n b2n p1d p1db vdd vss sw_mid
XSCMN vcmo b2n p2d p2db vdd vss sw_mid
XCS2N t2n b2n cunit2
XCD2N t2n d2n cap_cmim w=9u l=9u
XSDCN vcmo d2n p1d p1db vdd vss sw_mid
XSDPN d2n vrefp dnb vdd sw_dac2p
XSDNN d2n vrefn dp vss sw_dac2n
XST2CN t2n vcmi p1 vss sw_top2
XST2SN t2n sum2n p2 vss sw_top2
XCI2N1 sum2n x2n cunit2
XCI2N2 sum2n x2n cunit2

* WIRE LOADS
* wire estimate: summing nodes and top plates 5 fF, bottom plates 2 % of their MIM (bottom plate to substrate)
Cw1 sum1p vss 5f
Cw2 sum1n vss 5f
Cw3 t1p vss 5f
Cw4 t1n vss 5f
Cw5 b1p vss 20f
Cw6 b1n vss 20f
Cw7 sum2p vss 3f
Cw8 sum2n vss 3f
Cw9 t2p vss 3f
Cw10 t2n vss 3f
Cw11 b2p vss 5f
Cw12 b2n vss 5f
Cw13 x1p vss 80f
Cw14 x1n vss 80f
Cw15 x2p vss 10f
Cw16 x2n vss 10f
.ends scint
