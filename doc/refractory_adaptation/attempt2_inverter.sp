attempt 2: first inverter starved on its PMOS, trip level and crowbar peak against the PMOS length
* A DC sweep of the membrane from VREST to VDD through both inverters as drawn (inv1_n W 0.5 um,
* L 0.13 um on VREST; inv2 as committed), for inv1_p W 0.15 um at L 2, 5, 8, 10 and 15 um. The trip
* level is where SPIKE crosses VDD/2, and the crowbar peak is the largest current into VREST below it.
.param lp=8u
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vmembrane iin 0 0.2
xinv1_n fire_n iin vrest 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1_p fire_n iin vdd vdd sg13_lv_pmos w=0.15u l={lp} ng=1
xinv2_n spike fire_n 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv2_p spike fire_n vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
.control
foreach length 2u 5u 8u 10u 15u
  alterparam lp = $length
  reset
  dc vmembrane 0.2 1.2 1m
  meas dc trip find v(iin) when v(spike)=0.6 rise=1
  let crowbar = i(vrest)
  meas dc peak max crowbar from=0.2 to=trip
  let trip_mv = trip*1000
  let crowbar_na = peak*1e9
  echo "inv1_p_l = $length"
  print trip_mv crowbar_na
end
.endc
.end
