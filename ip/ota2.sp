* Second integrator OTA, current mirrors with feedforward, SC common-mode feedback
.subckt ota2 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd vss

* BIAS
* The bias cell sinks IB2 (20 uA fast, 5 uA slow) from ibias. The diode gate is also the CMFB reference vbref.
XMB ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMT tail ibias vdd vdd sg13_lv_pmos w=90u l=1u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 4.5 x IB2 tail
XMR nbias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ IB2 / 2 for the bleed reference
XNR nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* gm/Id about 12 at 45 uA; the gain over the output swing needs the full gm
XM1 drain1 inp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XM2 drain2 inn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* CURRENT BLEED
* 35 of the 45 uA bypass the mirror, so the outputs run at 10 uA and the uncascoded
* output conductance still leaves 43 dB at +-0.5 V (ss, 1.08 V, -20 C)
XNB1 drain1 nbias vss vss sg13_lv_nmos w=14u l=4u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XNB2 drain2 nbias vss vss sg13_lv_nmos w=14u l=4u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

* FREQUENCY-DEPENDENT MIRRORS
* 1:1 so that the feedforward path and the mirror carry the same current. W/L = 2 gives Vdsat
* 0.16 V, which keeps 0.29 V of swing at 1.08 V. 2.6u x 1.3u gives 22 fF of gate capacitance
* per device at tt, a tenth of Cff.
XND1 drain1 gate1 vss vss sg13_lv_nmos w=2.6u l=1.3u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XNM1 outp gate1 vss vss sg13_lv_nmos w=2.6u l=1.3u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XND2 drain2 gate2 vss vss sg13_lv_nmos w=2.6u l=1.3u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XNM2 outn gate2 vss vss sg13_lv_nmos w=2.6u l=1.3u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
* 5 kOhm against about 50 fF of mirror gates and wire, so the p2 kick settles to 0.1 % in 15 ns
* without overshoot
XR1 drain1 gate1 vss rppd w=0.5u l=10u
XR2 drain2 gate2 vss rppd w=0.5u l=10u
* Feedforward to the opposite output, 0.22 pF. A larger capacitor leaves a slow doublet in the
* kick response, so the mirror devices are sized down to this Cff.
XCF1 drain1 outn cap_cmim w=12u l=12u
XCF2 drain2 outp cap_cmim w=12u l=12u

* OUTPUT SOURCES
* Half the bias diode, so at ctrl = vbref they match the 10 uA mirror and the outputs sit at VCMO
XMO1 outp ctrl vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMO2 outn ctrl vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* POSITIVE-FEEDBACK LOAD
* The cross-coupled pair works in weak inversion and cancels part of the output conductance near zero
* output, so the gain there rises by 6 to 9 dB and the resonator's dead band narrows to 0.0001 FS. Beyond
* about 0.1 V differential the pair is steered to one side and the gain falls back to the plain value.
* The tail is six unit devices in series under ctrl, about 1/50 of an output source, so it follows the
* output current in both modes and over corners. Five units would cancel more than 75 % of the conductance at
* ff_hot, past the limit that keeps the pair 25 % from latching.
XPT1 pt1 ctrl vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ 1.2u/6u in all, about 0.2 uA fast
XPT2 pt2 ctrl pt1 vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPT3 pt3 ctrl pt2 vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPT4 pt4 ctrl pt3 vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPT5 pt5 ctrl pt4 vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPT6 ptail ctrl pt5 vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPA outp outn ptail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB outn outp ptail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COMMON-MODE FEEDBACK
XCM outp outn ctrl vcmo ibias p1 p1b p2 p2b vdd vss cmfb
.ends ota2
