* First integrator OTA, current mirrors with feedforward, SC common-mode feedback
.subckt ota1 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd vss

* BIAS
* The bias cell sinks IB1 (20 uA fast, 5 uA slow) from ibias. The diode gate is also the CMFB reference vbref.
XMB ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMT tail ibias vdd vdd sg13_lv_pmos w=360u l=1u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u $ 18 x IB1 tail
XMR nbias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ IB1 / 2 for the bleed reference
* The reference and the bleed devices share the 4u finger width. A single 4u finger against wider bleed
* fingers shifts Vth enough to run the bleed 15 to 33 % above its ratio, which starved the mirror in slow
* mode at ss_cold.
XNR nbias nbias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* INPUT PAIR
* 180 uA a side at tt. The tail sets the slew current after the p2 kick, which drives the summing
* node about 0.4 V off and x1 the wrong way first. L = 0.5u keeps flicker noise down.
XM1 drain1 inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as=26.1p ad=22.8p ps=150.5u pd=125.6u
XM2 drain2 inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as=26.1p ad=22.8p ps=150.5u pd=125.6u

* CURRENT BLEED
* 7.25 x IB1 of the 9 x IB1 in each side bypasses the mirror, so the outputs run at about 1.5 x IB1 and
* keep 40 dB of gain at the ends of the output range at every corner.
XNB1 drain1 nbias vss vss sg13_lv_nmos w=116u l=4u ng=29 as=22.6p ad=22.6p ps=131.3u pd=131.3u
XNB2 drain2 nbias vss vss sg13_lv_nmos w=116u l=4u ng=29 as=22.6p ad=22.6p ps=131.3u pd=131.3u

* FREQUENCY-DEPENDENT MIRRORS
* 1:1 so that the feedforward path and the mirror carry the same current. 6u/1u gives 40 fF of gate
* capacitance per device at tt, a tenth of Cff.
XND1 drain1 gate1 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNM1 outp gate1 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XND2 drain2 gate2 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNM2 outn gate2 vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* About 2.9 kOhm, so the R Cg corner sits near 650 MHz, four times the p1 loop crossover at tt. Chosen
* from the kick of the p2 network in both modes: 7.2 kOhm doubles the overshoot in fast mode.
XR1 drain1 gate1 vss rppd w=0.5u l=5.4u
XR2 drain2 gate2 vss rppd w=0.5u l=5.4u
* Feedforward to the opposite output, 0.41 pF. A larger Cff loads the drain that the p2 kick starves, and
* at 0.6 pF the 0.3 V step settles at ss_cold in 25 ns instead of 22 ns.
XCF1 drain1 outn cap_cmim w=16.5u l=16.5u
XCF2 drain2 outp cap_cmim w=16.5u l=16.5u

* OUTPUT SOURCES
* 1.4 x the bias diode, close to the mirror current (31 uA at tt), so ctrl sits near vbref
XMO1 outp ctrl vdd vdd sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XMO2 outn ctrl vdd vdd sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* COMMON-MODE FEEDBACK
XCM outp outn ctrl vcmo ibias p1 p1b p2 p2b vdd vss cmfb
.ends ota1
