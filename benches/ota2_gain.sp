Atrivo OTA2 open-loop gain near zero output and over its swing, bench clocks and CMFB running
.include ip/ota2.sp
.include ip/cmfb.sp

* A differential staircase at VCMI drives OTA2 open loop: 0 and +-20 uV for the gain near zero output,
* where the positive-feedback pair works, then +-2.0 and +-2.8 mV for the gain at 0.25 to 0.35 V on either
* side, where the pair is steered off. Each level is read at the end of its hold, a quarter period before
* the next clock edge, so the CMFB ripple cancels in the differences.
.param tclk=62.5n fast=1 start=1u hold=3u far=1u
* only = 0 or 1 runs the fast or the slow pass alone (for the model); -1 runs both
.param only=-1
.csparam only_pass={only}
.param b1={start} b2={start+hold} b3={start+2*hold} b4={b3+far} b5={b3+2*far} b6={b3+3*far} b7={b3+4*far}

* SUPPLIES, BIAS AND CLOCKS
* IB2 and the two clock phases come from the bench, 0.6 ns apart as the clock generator leaves them.
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vcmo vcmo_src 0 {vdd/2}
Rcmo vcmo_src vcmo 10k
Ccmo vcmo 0 5p
Iib ibias 0 {5u + 15u*fast}
Vp1 p1 0 pulse(0 {vdd} 0.6n 100p 100p {tclk/2 - 1.3n} {tclk})
Vp1b p1b 0 pulse({vdd} 0 0.6n 100p 100p {tclk/2 - 1.3n} {tclk})
Vp2 p2 0 pulse(0 {vdd} {tclk/2 + 0.6n} 100p 100p {tclk/2 - 1.3n} {tclk})
Vp2b p2b 0 pulse({vdd} 0 {tclk/2 + 0.6n} 100p 100p {tclk/2 - 1.3n} {tclk})

* INPUT STAIRCASE
Vip vip_src 0 pwl(0 {vdd/4} {b1} {vdd/4} {b1+10n} {vdd/4+10u} {b2} {vdd/4+10u} {b2+10n} {vdd/4-10u}
+ {b3} {vdd/4-10u} {b3+10n} {vdd/4+1.0m} {b4} {vdd/4+1.0m} {b4+10n} {vdd/4+1.4m}
+ {b5} {vdd/4+1.4m} {b5+10n} {vdd/4-1.0m} {b6} {vdd/4-1.0m} {b6+10n} {vdd/4-1.4m})
Rip vip_src inp 1k
Vim vim_src 0 pwl(0 {vdd/4} {b1} {vdd/4} {b1+10n} {vdd/4-10u} {b2} {vdd/4-10u} {b2+10n} {vdd/4+10u}
+ {b3} {vdd/4+10u} {b3+10n} {vdd/4-1.0m} {b4} {vdd/4-1.0m} {b4+10n} {vdd/4-1.4m}
+ {b5} {vdd/4-1.4m} {b5+10n} {vdd/4+1.0m} {b6} {vdd/4+1.0m} {b6+10n} {vdd/4+1.4m})
Rim vim_src inn 1k

* DUT
XOTA2 inp inn outp outn p1 p1b p2 p2b vcmo ibias vdd 0 ota2
* p2 load of the second integrator (Ci2 with the comparator input)
Clp outp 0 0.5p
Cln outn 0 0.5p

* DC HOLD
* The CMFB control node sees only capacitors and gates at DC. It is held through 1 GOhm at
* vbref + (output CM - VCMO), the state its CMFB capacitors settle to.
Bc2 c2 0 V = v(ibias) + (v(outp) + v(outn))/2 - v(vcmo)
Rc2 xota2.ctrl c2 1G

* ANALYSIS
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
set ok = 1
foreach pass 0 1
  if (only_pass < 0) | (only_pass = $pass)
    if $pass = 0
      tran 5n 11u
      let period = 62.5n
      let start = 1u
      let hold = 3u
      let far = 1u
    else
      alterparam tclk=500n
      alterparam fast=0
      alterparam start=4u
      alterparam hold=12u
      alterparam far=4u
      reset
      tran 20n 44u
      let period = 500n
      let start = 4u
      let hold = 12u
      let far = 4u
    end
    let vod = v(outp) - v(outn)
    let vid = v(inp) - v(inn)
    let k = 1
    let level = vector(7)
    let input = vector(7)
    while k < 8
      if k < 4
        let tsample = start + (k - 1)*hold - period/4
      else
        let tsample = start + 2*hold + (k - 3)*far - period/4
      end
      meas tran out_k find vod at=$&tsample
      meas tran in_k find vid at=$&tsample
      let level[k - 1] = out_k
      let input[k - 1] = in_k
      let k = k + 1
    end
    echo "pass $pass: outputs $&level"
    * each far level must lie in its band, else the pair may still be working there
    if (level[3] < 0.18) | (level[4] > 0.5) | (level[5] > -0.18) | (level[6] < -0.5) | (abs(level[0]) > 0.05)
      echo "staircase failed in pass $pass"
      set ok = 0
    end
    let idle = 20*log10((level[1] - level[2])/(input[1] - input[2]))
    let far_p = 20*log10((level[4] - level[3])/(input[4] - input[3]))
    let far_n = 20*log10((level[6] - level[5])/(input[6] - input[5]))
    let swing = far_p
    if far_n < far_p
      let swing = far_n
    end
    let boost = idle - swing
    if $pass = 0
      echo "idle_fast_db = $&idle"
      echo "swing_fast_db = $&swing"
      set boost_fast = "$&boost"
    else
      echo "idle_slow_db = $&idle"
      echo "swing_slow_db = $&swing"
      set boost_slow = "$&boost"
    end
  end
end
if $ok = 1
  if only_pass < 0
    echo "boost_fast_db = $boost_fast"
    echo "boost_slow_db = $boost_slow"
    let worst = $boost_fast
    if $boost_slow > $boost_fast
      let worst = $boost_slow
    end
    echo "boost_db = $&worst"
  end
end
.endc
.end
