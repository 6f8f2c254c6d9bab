Atrivo OTA1 input-referred offset: open-loop differential ramp up and down, bench clocks and bias, CMFB running
.include ip/ota1.sp
.include ip/cmfb.sp

* The output crosses zero where the input cancels the offset. Averaging the up and the
* down crossing cancels the lag of the open-loop pole. The clocks and IB1 come from the
* bench, as in the OTA1-alone bench, so the run carries OTA1 and its CMFB alone.
.param tclk=62.5n gap=0.6n

* SUPPLIES AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ibias 0 20u $ IB1 in fast mode
Vcmo vcmo_src 0 {vdd/2}
Rcmo vcmo_src vcmo 1k

* CLOCKS
* Two phases at 16 MHz with 0.6 ns of non-overlap; p1 is high at the start, so that the CMFB
* capacitors have a DC path in the operating point.
Vp1 p1_src 0 pulse({vdd} 0 {tclk/2 - gap} 100p 100p {tclk/2 + gap - 100p} {tclk})
Rp1 p1_src p1 50
Vp1b p1b_src 0 pulse(0 {vdd} {tclk/2 - gap} 100p 100p {tclk/2 + gap - 100p} {tclk})
Rp1b p1b_src p1b 50
Vp2 p2_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - gap} {tclk})
Rp2 p2_src p2 50
Vp2b p2b_src 0 pulse({vdd} 0 {tclk/2} 100p 100p {tclk/2 - gap} {tclk})
Rp2b p2b_src p2b 50

* INPUTS
* +-20 mV differential triangle about the 0.30 V input common mode, 0.6 us a side after 0.3 us.
* At tt the open-loop pole lags the crossing by a few mV, so offsets up to about 15 mV are read.
Vinp inp_src 0 pwl(0 0.29 0.3u 0.29 0.9u 0.31 1.5u 0.29)
Vinn inn_src 0 pwl(0 0.31 0.3u 0.31 0.9u 0.29 1.5u 0.31)
Rinp inp_src inp 50
Rinn inn_src inn 50

* DUT
XOTA1 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd 0 ota1

* LOAD
* Ci1 in series with Cs1 and the next stage, as the outputs see them in p2
Clp outp 0 1p
Cln outn 0 1p

* DC HOLD
* The CMFB control node sees only capacitors and gates at DC. It is held through 1 GOhm at
* vbref + (output CM - VCMO), the state that the CMFB capacitors settle to.
Bc1 c1 0 V = v(ibias) + (v(outp) + v(outn))/2 - v(vcmo)
Rc1 xota1.ctrl c1 1G
.nodeset v(xota1.drain1)=0.42 v(xota1.drain2)=0.42 v(xota1.gate1)=0.42 v(xota1.gate2)=0.42 v(xota1.tail)=0.75

* ANALYSIS
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 2n 1.5u
let vout = v(outp) - v(outn)
meas tran tup when vout=0 rise=1 from=0.3u to=0.9u
meas tran tdown when vout=0 fall=1 from=0.9u to=1.5u
let vin = v(inp) - v(inn)
meas tran vup find vin at=$&tup
meas tran vdown find vin at=$&tdown
let offset_mv = -(vup + vdown)/2*1e3
let lag_mv = (vup - vdown)/2*1e3
echo "offset_mv = $&offset_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
