* Atrivo switched-capacitor network: both integrator networks and the routes between them and the OTAs.
* sum1p feeds x1p through Ci1 and connects to OTA1's inn (likewise sum1n to inp, sum2p/sum2n to OTA2).

.subckt scint vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss

XINT1 vinp vinn vrefp vrefn vcmi vcmo x2p x2n sum1p sum1n x1p x1n
+ p1 p2 p1d p1db p2d p2db dp dpb dn dnb vdd vss int1
XINT2 x1p x1n vrefp vrefn vcmi vcmo sum2p sum2n x2p x2n
+ p1 p2 p1d p1db p2d p2db dp dpb dn dnb vdd vss int2

* WIRE LOADS
* wire estimate of the routes between the networks, the OTAs and the comparator, which the top cell draws
Cw1 sum1p vss 5f
Cw2 sum1n vss 5f
Cw7 sum2p vss 3f
Cw8 sum2n vss 3f
Cw13 x1p vss 80f
Cw14 x1n vss 80f
Cw15 x2p vss 10f
Cw16 x2n vss 10f
.ends scint
