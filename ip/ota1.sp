* First integrator OTA, current mirrors with feedforward, SC common-mode feedback
.subckt ota1 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd vss

* BIAS
* The bias cell sinks IB1 (20 uA fast, 5 uA slow) from ibias. The diode gate is also the CMFB reference vbref.
XMB ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMT tail ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ 12 x IB1 tail
XMR nbias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ IB1 / 2 for the bleed reference
XNR nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* gm/Id about 12 at 120 uA, 1.5 mS for a p2 loop crossover near 70 MHz. L = 0.5u keeps flicker noise down.
XM1 drain1 inp tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XM2 drain2 inn tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* CURRENT BLEED
* About three quarters of each input current bypasses the mirror, so the outputs run at 30 uA and their
* conductance leaves 42 dB of gain at the ends of the output range. A larger share starves the mirror in
* slow mode at ss (4 uA left with this one).
XNB1 drain1 nbias vss vss sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XNB2 drain2 nbias vss vss sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* FREQUENCY-DEPENDENT MIRRORS
* 1:1 so that the feedforward path and the mirror carry the same current. L = 2u for output resistance,
* 0.11 pF of gate capacitance per device.
XND1 drain1 gate1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNM1 outp gate1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XND2 drain2 gate2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNM2 outn gate2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* About 1.2 kOhm, well below 1/gm of the diode in both modes, so the diode never peaks. Chosen with Cff
* from the kick and the 0.3 V step of the p2 network in both modes: a larger R rings.
XR1 drain1 gate1 vss rppd w=0.5u l=2u
XR2 drain2 gate2 vss rppd w=0.5u l=2u
* Feedforward to the opposite output, 0.3 pF, about three times the mirror gate capacitance. Ten times
* (1.35 pF) reads 97 deg but loads the drains: a starved drain then recharges it slowly after the p2
* kick, and settling at ss_cold grows from 34 to 47 ns. At 0.1 pF the p1 loop falls to 56 deg.
XCF1 drain1 outn cap_cmim w=14u l=14u
XCF2 drain2 outp cap_cmim w=14u l=14u

* OUTPUT SOURCES
* 1.4 x the bias diode, the mirror current at tt, so ctrl sits near vbref and the output CM near VCMO
XMO1 outp ctrl vdd vdd sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XMO2 outn ctrl vdd vdd sg13_lv_pmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* COMMON-MODE FEEDBACK
XCM outp outn ctrl vcmo ibias p1 p1b p2 p2b vdd vss cmfb

CW1 outp vss 3f $ wire estimate
CW2 outn vss 3f $ wire estimate
CW3 gate1 vss 2f $ wire estimate
CW4 gate2 vss 2f $ wire estimate
CW5 inp vss 2f $ wire estimate
CW6 inn vss 2f $ wire estimate
CW7 drain1 vss 3f $ wire estimate
CW8 drain2 vss 3f $ wire estimate
.ends ota1
