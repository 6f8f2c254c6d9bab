Atrivo clock generator: non-overlap, lost time, delayed phases and supply current at 16 MHz
.include ip/clockgen.sp

.param tclk=62.5n

* SUPPLIES
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50

* DUT
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clockgen

* LOAD
* Each phase line drives switch gates (about 0.2 pF while on) and 0.1 pF of wire: NMOS gates at
* 0.30 V on p1, p1d, p2, p2d, PMOS gates at 0.60 V on the complements. The comparator clock sees 30 fF.
Vsw vsw 0 0.3
Vswp vswp 0 0.6
XLN1 vsw p1 vsw 0 sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
Cwp1 p1 0 0.1p
XLN2 vsw p1d vsw 0 sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
Cwp1d p1d 0 0.1p
XLN3 vsw p2 vsw 0 sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
Cwp2 p2 0 0.1p
XLN4 vsw p2d vsw 0 sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
Cwp2d p2d 0 0.1p
XLP1 vswp p1b vswp vdd sg13_lv_pmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
Cwp1b p1b 0 0.1p
XLP2 vswp p1db vswp vdd sg13_lv_pmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
Cwp1db p1db 0 0.1p
XLP3 vswp p2b vswp vdd sg13_lv_pmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
Cwp2b p2b 0 0.1p
XLP4 vswp p2db vswp vdd sg13_lv_pmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
Cwp2db p2db 0 0.1p
Cclkc clkc 0 30f

* ANALYSIS
.control
set num_threads=1
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(clkc) v(p1b) v(p2b) i(Vdd)
tran 10p 260n
let half = v(vdd)[0]/2
let thalf = 31.25e-9

* edges of the third cycle, after the start-up cycles
meas tran p1_rise when v(p1)=$&half rise=1 td=130n
meas tran p1_fall when v(p1)=$&half fall=1 td=130n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=130n
meas tran p2_rise when v(p2)=$&half rise=1 td=130n
meas tran p2_fall when v(p2)=$&half fall=1 td=200n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=200n
meas tran p1_rise2 when v(p1)=$&half rise=2 td=130n
meas tran clkc_rise when v(clkc)=$&half rise=1 td=200n
meas tran clkc_fall when v(clkc)=$&half fall=1 td=130n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=130n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=130n

* p1 against p2 at half supply, and the delayed phases against the next phase
let gap_a = p2_rise - p1_fall
let gap_b = p1_rise2 - p2_fall
let nonoverlap_ns = 1e9 * (gap_a + gap_b - abs(gap_a - gap_b)) / 2
let lost_a = thalf - (p1_fall - p1_rise)
let lost_b = thalf - (p2_fall - p2_rise)
let lost_ns = 1e9 * (lost_a + lost_b + abs(lost_a - lost_b)) / 2
let p1d_delay_ns = 1e9 * (p1d_fall - p1_fall)
let p2d_delay_ns = 1e9 * (p2d_fall - p2_fall)
let p1d_margin_ns = 1e9 * (p2_rise - p1d_fall)
let p2d_margin_ns = 1e9 * (p1_rise2 - p2d_fall)
let clkc_rise_ns = 1e9 * (clkc_rise - p2_fall)
let clkc_fall_ns = 1e9 * (clkc_fall - p2_rise)
let skew_p1b_ns = 1e9 * (p1b_rise - p1_fall)
let skew_p2b_ns = 1e9 * (p2b_fall - p2_rise)

* supply current over two whole cycles, the switch-gate loads included
let idd = -i(Vdd)
meas tran idd_avg avg idd from=135n to=260n
let idd_ua = 1e6 * idd_avg

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lost_ns = $&lost_ns"
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"
echo "p1d_margin_ns = $&p1d_margin_ns"
echo "p2d_margin_ns = $&p2d_margin_ns"
echo "clkc_rise_ns = $&clkc_rise_ns"
echo "clkc_fall_ns = $&clkc_fall_ns"
echo "skew_p1b_ns = $&skew_p1b_ns"
echo "skew_p2b_ns = $&skew_p2b_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
