* Second integrator network: Cs2, Ci2, the DAC capacitor Cd2 and their switches, both sides.
* sum2p feeds x2p through Ci2 and connects to OTA2's inn (likewise sum2n to inp).

* SWITCHES
* Second-stage top plates at VCMI, 0.37 pF behind them
.subckt sw_top2 a b on vss
XMN a on b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends sw_top2

* Mid-supply transmission gate (x1 and VCMO into Cs2, VCMO into Cd2); L = 0.3u against the dead band at ss_cold
.subckt sw_mid a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP a onb b vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
.ends sw_mid

* Second-stage DAC, 0.125 pF
.subckt sw_dac2p a b onb vdd
XMP a onb b vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends sw_dac2p

.subckt sw_dac2n a b on vss
XMN a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sw_dac2n

* CAPACITORS
* 12.8u square: 0.248 pF, Cs2 and half of Ci2
.subckt cunit2 top bot
XC top bot cap_cmim w=12.8u l=12.8u
.ends cunit2

.subckt int2 x1p x1n vrefp vrefn vcmi vcmo sum2p sum2n x2p x2n
+ p1 p2 p1d p1db p2d p2db dp dpb dn dnb vdd vss

* P SIDE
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

* N SIDE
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

.ends int2
