.subckt bias mode ib1 ib2 vcmo vcmi vdd vss

* CONSTANT-GM CORE
* 2.5 uA a branch at tt. MN2 is four times MN1 and both run in weak inversion, so the unit current
* is n Vt ln4 / RS: it follows T/R, about 0.63x at ss, -20 C with the high rppd corner. L = 2u keeps
* the mirrors accurate without cascodes.
XMN1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XMN2 vbp vbn rs vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ K = 4
XRS rs vss vss rppd w=0.5u l=70u $ sets the unit current
XMP3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP4 vbn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* START-UP
* With the core off, vbn is low and sx high, so MS3 draws current from vbp into vbn. Once the
* core runs, MS2 holds sx near ground and MS3 is off. MS1 then costs about 0.3 uA.
XMS1 sx vss vdd vdd sg13_lv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up
XMS2 sx vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 vbp sx vbn vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up device

* OTA REFERENCES
* Two units stay on (5 uA slow); MODE adds six more (20 uA fast). The always-on leg carries a
* switch of the same size held on, so both legs see the same drop.
XMO1A sa1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
XSW1A ib1 vdd sa1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMO1B sb1 vbn vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 units
XSW1B ib1 mode sb1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ MODE = 1 fast
XMO2A sa2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
XSW2A ib2 vdd sa2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMO2B sb2 vbn vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 units
XSW2B ib2 mode sb2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ MODE = 1 fast

* REFERENCE DIVIDER
* Four equal rppd segments, 2.5 uA at 1.2 V: VDD/4 (0.30 V at 1.2 V) and VDD/2
XRD1 vdd vro2 vss rppd w=0.5u l=230u
XRD2 vro2 vro vss rppd w=0.5u l=230u
XRD3 vro vri vss rppd w=0.5u l=230u
XRD4 vri vss vss rppd w=0.5u l=230u
XCRI vri vss cap_cmim w=18u l=18u $ 0.5 pF against supply noise
XCRO vro vss cap_cmim w=18u l=18u

* VCMI BUFFER
* PMOS pair, since its input sits at 0.30 V. Follower connection, the output capacitor is the dominant pole.
XMIT ti vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 5 uA tail; as a follower the output resistance is about 1/gm, 11 kOhm
XMIA ai vri ti vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMIB vcmi vcmi ti vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMIL ai ai vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMIM vcmi ai vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCI vcmi vss cap_cmim w=82u l=82u $ 10 pF, absorbs the top-plate switch charge

* VCMO BUFFER
* NMOS pair at VDD/2; L = 2u lowers Vth so that the tail keeps its headroom at ss, 1.08 V, -20 C.
XMOT to vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA tail
XMOA ao vro to vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMOB vcmo vcmo to vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMOL ao ao vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMOM vcmo ao vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCO vcmo vss cap_cmim w=58u l=58u $ 5 pF

CW1 vbn vss 5f $ wire estimate
CW2 vbp vss 5f $ wire estimate
CW3 ib1 vss 20f $ wire estimate
CW4 ib2 vss 20f $ wire estimate
.ends bias
