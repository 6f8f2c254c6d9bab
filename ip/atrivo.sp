* Atrivo top level: second-order switched-capacitor delta-sigma modulator.
* OTA1's inn is sum1p, so Ci1 from sum1p to x1p closes negative feedback (likewise OTA2).

.subckt atrivo vdd vss clk mode vinp vinn vrefp vrefn bs

* CLOCKS AND BIAS
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss clockgen
XBIAS mode ib1 ib2 vcmo vcmi vdd vss bias

* INTEGRATORS
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss scint
XOTA1 sum1n sum1p x1p x1n p1 p1b p2 p2b vcmo ib1 vdd vss ota1
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ib2 vdd vss ota2

* QUANTIZER AND DAC
* The decision on x2p > x2n is D = 1 (v = +1), which is also the BS output.
XCMP x2p x2n clkc bs db vdd vss comparator
XDAC bs db p2d dp dpb dn dnb vdd vss dacdrv
.ends atrivo
