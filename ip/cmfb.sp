* Switched-capacitor common-mode feedback
.subckt cmfb outp outn ctrl vcmo vbref p1 p1b p2 p2b vdd vss

* SENSE CAPACITORS
* 200 fF against about 0.5 pF of output gates on ctrl keeps the loop divider near 0.45
XCSP outp ctrl cap_cmim w=11.5u l=11.5u
XCSN outn ctrl cap_cmim w=11.5u l=11.5u

* REFRESH CAPACITORS
* 50 fF a side: a quarter of the sense capacitance moves ctrl by at most a quarter of the error each cycle
XCRP topp botp cap_cmim w=5.8u l=5.8u
XCRN topn botn cap_cmim w=5.8u l=5.8u

* REFRESH IN P1
* Transmission gates at VCMO and vbref sit near mid-supply. L = 1u lowers Vth so that they
* still conduct at ss, 1.08 V, -20 C; 50 fF needs only tens of kOhm.
XN1 topp p1 vcmo vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 topp p1b vcmo vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 botp p1 vbref vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 botp p1b vbref vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 topn p1 vcmo vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3 topn p1b vcmo vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 botn p1 vbref vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 botn p1b vbref vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRANSFER IN P2
XN5 topp p2 outp vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP5 topp p2b outp vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6 botp p2 ctrl vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6 botp p2b ctrl vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7 topn p2 outn vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7 topn p2b outn vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN8 botn p2 ctrl vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP8 botn p2b ctrl vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cmfb
