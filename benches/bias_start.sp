Atrivo bias start-up: 1 us and 1 ms supply ramps and the zero-current state, both modes
.include ip/bias.sp

* One copy of the bias cell a case, each on its own supply: r1 (1 us ramp), r2 (1 ms ramp) and z
* (full supply, zero-current initial state), with f (MODE = 1) or s (MODE = 0).

* SUPPLIES
Vs_r1f src_r1f 0 pwl(0 0 1u {vdd})
Rs_r1f src_r1f s_r1f 1
Rm_r1f mode_r1f s_r1f 1k
Vs_r2f src_r2f 0 pwl(0 0 1m {vdd})
Rs_r2f src_r2f s_r2f 1
Rm_r2f mode_r2f s_r2f 1k
Vs_zf src_zf 0 {vdd}
Rs_zf src_zf s_zf 1
Rm_zf mode_zf s_zf 1k
Vs_r1s src_r1s 0 pwl(0 0 1u {vdd})
Rs_r1s src_r1s s_r1s 1
Rm_r1s mode_r1s 0 1k
Vs_r2s src_r2s 0 pwl(0 0 1m {vdd})
Rs_r2s src_r2s s_r2s 1
Rm_r2s mode_r2s 0 1k
Vs_zs src_zs 0 {vdd}
Rs_zs src_zs s_zs 1
Rm_zs mode_zs 0 1k

* DUT
Xr1f mode_r1f ib1_r1f ib2_r1f vcmo_r1f vcmi_r1f s_r1f 0 bias
Xr2f mode_r2f ib1_r2f ib2_r2f vcmo_r2f vcmi_r2f s_r2f 0 bias
Xzf mode_zf ib1_zf ib2_zf vcmo_zf vcmi_zf s_zf 0 bias
Xr1s mode_r1s ib1_r1s ib2_r1s vcmo_r1s vcmi_r1s s_r1s 0 bias
Xr2s mode_r2s ib1_r2s ib2_r2s vcmo_r2s vcmi_r2s s_r2s 0 bias
Xzs mode_zs ib1_zs ib2_zs vcmo_zs vcmi_zs s_zs 0 bias

* Zero-current state: core off and both buffer outputs at zero for the initial point
.ic v(xzf.vbn)=0 v(xzf.vbp)={vdd} v(vcmo_zf)=0 v(vcmi_zf)=0
.ic v(xzs.vbn)=0 v(xzs.vbp)={vdd} v(vcmo_zs)=0 v(vcmi_zs)=0

* LOAD
* the OTA reference diode (PMOS 20u/1u) on each output, through an ammeter
XL1_r1f l1_r1f l1_r1f s_r1f s_r1f sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_r1f l1_r1f ib1_r1f 0
XL2_r1f l2_r1f l2_r1f s_r1f s_r1f sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_r1f l2_r1f ib2_r1f 0
XL1_r2f l1_r2f l1_r2f s_r2f s_r2f sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_r2f l1_r2f ib1_r2f 0
XL2_r2f l2_r2f l2_r2f s_r2f s_r2f sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_r2f l2_r2f ib2_r2f 0
XL1_zf l1_zf l1_zf s_zf s_zf sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_zf l1_zf ib1_zf 0
XL2_zf l2_zf l2_zf s_zf s_zf sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_zf l2_zf ib2_zf 0
XL1_r1s l1_r1s l1_r1s s_r1s s_r1s sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_r1s l1_r1s ib1_r1s 0
XL2_r1s l2_r1s l2_r1s s_r1s s_r1s sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_r1s l2_r1s ib2_r1s 0
XL1_r2s l1_r2s l1_r2s s_r2s s_r2s sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_r2s l1_r2s ib1_r2s 0
XL2_r2s l2_r2s l2_r2s s_r2s s_r2s sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_r2s l2_r2s ib2_r2s 0
XL1_zs l1_zs l1_zs s_zs s_zs sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va1_zs l1_zs ib1_zs 0
XL2_zs l2_zs l2_zs s_zs s_zs sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Va2_zs l2_zs ib2_zs 0

* ANALYSIS
.control
set num_threads=1

* targets: the operating point of the full-supply copies
op
foreach m f s
  let i1 = i(Va1_z$m)
  let i2 = i(Va2_z$m)
  let vi = v(vcmi_z$m)
  let vo = v(vcmo_z$m)
  echo "target $m: ib1 $&i1 ib2 $&i2 vcmi $&vi vcmo $&vo"
end

save i(Va1_r1f) i(Va2_r1f) v(vcmi_r1f) v(vcmo_r1f) i(Va1_r2f) i(Va2_r2f) v(vcmi_r2f) v(vcmo_r2f) i(Va1_zf) i(Va2_zf) v(vcmi_zf) v(vcmo_zf)
save i(Va1_r1s) i(Va2_r1s) v(vcmi_r1s) v(vcmo_r1s) i(Va1_r2s) i(Va2_r2s) v(vcmi_r2s) v(vcmo_r2s) i(Va1_zs) i(Va2_zs) v(vcmi_zs) v(vcmo_zs)
tran 10n 1.06m 0 100n
let tstop = 1.06e-3

* the zero-current copies must start dead, or that case tests nothing
let zero_start_ua = 1e6 * (abs(i(Va1_zf)[0]) + abs(i(Va2_zf)[0]) + abs(i(Va1_zs)[0]) + abs(i(Va2_zs)[0]))
echo "zero_start_ua = $&zero_start_ua"

* Each case is settled from the last time any output is more than 2 % off its target, counted from the
* end of its ramp. A target current under half of the design value (20 uA fast, 5 uA slow) is a dead
* reference and fails the case with the whole simulated time.
let half_f = 10e-6
let half_s = 2.5e-6
let end_r1 = 1e-6
let end_r2 = 1e-3
let end_z = 0
let settle_us = 0
foreach m f s
  let t1 = op1.i(Va1_z$m)
  let t2 = op1.i(Va2_z$m)
  let ti = op1.v(vcmi_z$m)
  let to = op1.v(vcmo_z$m)
  let lowest = half_$m
  foreach r r1 r2 z
    let bad = (abs(i(Va1_$r$m) - t1) gt 0.02 * abs(t1)) + (abs(i(Va2_$r$m) - t2) gt 0.02 * abs(t2))
    let bad = bad + (abs(v(vcmi_$r$m) - ti) gt 0.02 * abs(ti)) + (abs(v(vcmo_$r$m) - to) gt 0.02 * abs(to))
    let last = vecmax(time * (bad gt 0))
    let tend = end_$r
    let settle = abs(last - tend) * (last gt tend)
    if (t1 lt lowest) or (t2 lt lowest)
      let settle = tstop
    end
    let case_us = 1e6 * settle
    echo "{$r}{$m}_us = $&case_us"
    let settle_us = (settle_us + case_us + abs(settle_us - case_us)) / 2
  end
end
echo "settle_us = $&settle_us"
.endc
.end
