* Both integrators as in the top cell, with D from the bench in place of the comparator.
* The deck supplies vdd, clk, mode, vinp, vinn, vrefp, vrefn and d, db.

XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clockgen
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
XSC vinp vinn vrefp vrefn vcmi vcmo sum1p sum1n x1p x1n sum2p sum2n x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 scint
XOTA1 sum1n sum1p x1p x1n p1 p1b p2 p2b vcmo ib1 vdd 0 ota1
XOTA2 sum2n sum2p x2p x2n p1 p1b p2 p2b vcmo ib2 vdd 0 ota2
XDAC d db p2d dp dpb dn dnb vdd 0 dacdrv

* comparator input load on x2, in place of the comparator
Ccmpp x2p 0 20f
Ccmpn x2n 0 20f
