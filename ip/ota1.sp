* First integrator OTA, current mirrors with feedforward, SC common-mode feedback
.subckt ota1 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd vss

* BIAS
* The bias cell sinks IB1 (20 uA fast, 5 uA slow) from ibias. The diode gate is also the CMFB reference vbref.
XMB ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMT tail ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ 12 x IB1 tail
XMR nbias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ IB1 / 2 for the bleed reference
XNR nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* Near weak inversion for gm/Id about 12 at 120 uA. L = 0.5u keeps flicker noise down.
XM1 drain1 inp tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XM2 drain2 inn tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* CURRENT BLEED
* Two thirds of each input current bypasses the mirror. The NMOS output conductance limits the gain
* of an uncascoded mirror to about 33 dB at full current; a third of the current gives 40 dB.
XNB1 drain1 nbias vss vss sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XNB2 drain2 nbias vss vss sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* FREQUENCY-DEPENDENT MIRRORS
* 1:1 so that the feedforward path and the mirror carry the same current. L = 2u for output resistance.
XND1 drain1 gate1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNM1 outp gate1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XND2 drain2 gate2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNM2 outn gate2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XR1 drain1 gate1 vss rppd w=0.5u l=RVAL
XR2 drain2 gate2 vss rppd w=0.5u l=RVAL
* Feedforward to the opposite output, about ten times the mirror gate capacitance
XCF1 drain1 outn cap_cmim w=CFW l=CFW
XCF2 drain2 outp cap_cmim w=CFW l=CFW

* OUTPUT SOURCES
XMO1 outp ctrl vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMO2 outn ctrl vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* COMMON-MODE FEEDBACK
XCM outp outn ctrl vcmo ibias p1 p1b p2 p2b vdd vss cmfb

CW1 outp vss 3f $ wire estimate
CW2 outn vss 3f $ wire estimate
CW3 gate1 vss 2f $ wire estimate
CW4 gate2 vss 2f $ wire estimate
CW5 inp vss 2f $ wire estimate
CW6 inn vss 2f $ wire estimate
.ends ota1
