pulse: rail response to a reset's charge, to a short charge for the hand check, and to ten crowbar peaks
Vdd vdd 0 1.2
Ib ib 0 2n
Iref 0 iref 2n
xrail vdd 0 vrest ib iref vrest_rail

* LOADS
* 10 fC in 1 ns at 20 us, one reset's 5 pC in 250 ns at 100 us, and 1.85 uA (ten crowbar peaks at
* ff_hot) from 300 us to 700 us.
Ishort 0 vrest pwl(0 0 20u 0 20.0001u 10u 20.0011u 10u 20.0012u 0)
Ireset 0 vrest pwl(0 0 100u 0 100.01u 20u 100.26u 20u 100.27u 0)
Icrowbar 0 vrest pwl(0 0 300u 0 310u 1.85u 700u 1.85u 710u 0)

.option method=gear reltol=1e-4 abstol=1e-14
.control
tran 1n 1m 0 0.5u
meas tran v0 find v(vrest) at=19u
meas tran short_peak max v(vrest) from=20u to=30u
meas tran reset_peak max v(vrest) from=100u to=300u
meas tran reset_dip min v(vrest) from=100.3u to=300u
meas tran crowbar_level find v(vrest) at=690u
meas tran after_dip min v(vrest) from=710u to=1m
let short_mv = (short_peak - v0)*1000
let reset_rise_mv = (reset_peak - v0)*1000
let reset_dip_mv = (v0 - reset_dip)*1000
let crowbar_rise_mv = (crowbar_level - v0)*1000
let crowbar_dip_mv = (v0 - after_dip)*1000
let rest_mv = v0*1000
print rest_mv short_mv reset_rise_mv reset_dip_mv crowbar_rise_mv crowbar_dip_mv
.endc
.end
