Atrivo OTA1 input-referred offset: open-loop differential ramp up and down, clocks and CMFB running
.include ip/clockgen.sp
.include ip/bias.sp
.include ip/ota1.sp
.include ip/cmfb.sp

* The output crosses zero where the input cancels the offset. Averaging the up and the
* down crossing cancels the lag of the open-loop pole.
.param tclk=62.5n

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vmode mode_src 0 {vdd}
Rmode mode_src mode 1k
* +-20 mV differential triangle about the 0.30 V input common mode
Vinp inp_src 0 pwl(0 0.29 0.5u 0.29 2.5u 0.31 4.5u 0.29)
Vinn inn_src 0 pwl(0 0.31 0.5u 0.31 2.5u 0.29 4.5u 0.31)
Rinp inp_src inp 50
Rinn inn_src inn 50

* DUT
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clockgen
XBIAS mode ib1 ib2 vcmo vcmi vdd 0 bias
XOTA1 inp inn outp outn p1 p1b p2 p2b vcmo ib1 vdd 0 ota1
* ib2 into a diode as OTA2 would load it
XMLOAD ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOAD
* Ci1 in series with Cs1 and the next stage, as the outputs see them in p2
Clp outp 0 1p
Cln outn 0 1p

* DC HOLD
* The CMFB control node sees only capacitors and gates at DC. It is held through 1 GOhm at
* vbref + (output CM - VCMO), the state that the CMFB capacitors settle to.
Bc1 c1 0 V = v(ib1) + (v(outp) + v(outn))/2 - v(vcmo)
Rc1 xota1.ctrl c1 1G

* ANALYSIS
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 0.2n 4.5u
let vout = v(outp) - v(outn)
meas tran tup when vout=0 rise=1 from=0.5u to=2.5u
meas tran tdown when vout=0 fall=1 from=2.5u to=4.5u
let vin = v(inp) - v(inn)
meas tran vup find vin at=$&tup
meas tran vdown find vin at=$&tdown
let offset_mv = -(vup + vdown)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
