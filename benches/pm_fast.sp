Atrivo OTA1 loop gain, fast mode: p2 without and with Cs2, p1 with Cs2, double injection at the OTA1 gates
.include ip/bias.sp
.include ip/ota1.sp
.include ip/ota2.sp
.include ip/cmfb.sp
.include ip/dacdrv.sp
.include ip/int1.sp
.include ip/int2.sp
.include ip/scint.sp

* Phase lines are held at the logic levels of each loop (1 = on). p2 with Cs2 closes p1d as well, so x1
* drives Cs2 into the second summing node while Cs1 integrates; p2d then stays open to keep VCMO off x1.
.param fast=1 ph1=0 ph1d=0 ph2=1 ph2d=1

.include benches/loop_gain.inc
.end
