* OTA1 loop gain of the pm_fast and pm_slow decks: Middlebrook double injection on the loop network.

.include benches/loop_network.inc

* ANALYSIS
.control
set num_threads=1
save v(sum1p) v(sum1n) v(g1p) v(g1n) v(x1p) v(x1n) v(vcmo) v(vcmi) i(vjp) i(vjn)
set pm_names = ( pm_p2_deg pm_p2_cs2_deg pm_p1_cs2_deg )
set ugf_names = ( ugf_p2_mhz ugf_p2_cs2_mhz ugf_p1_cs2_mhz )
set sum_names = ( sum_cm_p2_v sum_cm_p2_cs2_v sum_cm_p1_cs2_v )
set out_names = ( out_cm_p2_v out_cm_p2_cs2_v out_cm_p1_cs2_v )
set pm_low = 1000
set ugf_low = 0
let loop = 0
while loop < 3
  if loop = 0
    alterparam ph1=0
    alterparam ph1d=0
    alterparam ph2=1
    alterparam ph2d=1
  end
  if loop = 1
    alterparam ph1=0
    alterparam ph1d=1
    alterparam ph2=1
    alterparam ph2d=0
  end
  if loop = 2
    alterparam ph1=1
    alterparam ph1d=1
    alterparam ph2=0
    alterparam ph2d=0
  end
  reset
  let index = loop + 1

  op
  let sum_cm = (v(sum1p) + v(sum1n))/2
  let out_cm = (v(x1p) + v(x1n))/2
  let vcmo_v = v(vcmo)
  let vcmi_v = v(vcmi)
  echo "$sum_names[$&index] = $&sum_cm"
  echo "$out_names[$&index] = $&out_cm"
  if loop = 0
    echo "vcmo_v = $&vcmo_v"
    echo "vcmi_v = $&vcmi_v"
  end

  * voltage injection
  alter vjp acmag=0.5
  alter vjn acmag=0.5
  alter ijp acmag=0
  alter ijn acmag=0
  ac dec 50 1k 5g
  let tv = -(v(sum1n) - v(sum1p))/(v(g1p) - v(g1n))
  set vplot = $curplot

  * current injection
  alter vjp acmag=0
  alter vjn acmag=0
  alter ijp acmag=0.5
  alter ijn acmag=0.5
  ac dec 50 1k 5g
  let iy = i(vjp) - i(vjn)
  let ti = iy/(1 - iy)
  let tvc = {$vplot}.tv
  let t = (tvc*ti - 1)/(tvc + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac dc_db find tdb at=1k
  meas ac fu when tdb=0
  meas ac phu find tph at=$&fu
  let fpast = 1.5*fu
  meas ac hf_db max tdb from=$&fpast to=5e9
  let pm = 180 + phu
  let ugf = fu/1e6
  echo "$pm_names[$&index] = $&pm"
  echo "$ugf_names[$&index] = $&ugf"
  echo "low-frequency loop gain $&dc_db dB, highest above 1.5 x ugf $&hf_db dB"
  if pm < $pm_low
    set pm_low = "$&pm"
    set ugf_low = "$&ugf"
  end
  let loop = loop + 1
end

echo "pm_deg = $pm_low"
echo "ugf_mhz = $ugf_low"
.endc
