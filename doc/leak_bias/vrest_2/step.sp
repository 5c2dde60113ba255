step: rail response to sunk current steps of 50 nA (1 us edges) and 0.7 uA (10 us edges)
Vdd vdd 0 1.2
Ib ib 0 2n
Iref 0 iref 2n
Vss vss 0 0
xrail vdd vss vrest ib iref vrest_rail
* LOAD
* Ten neurons put about 100 fF of junction and overlap capacitance on the rail.
Cload vrest 0 100f
Iload 0 vrest pwl(0 0 10u 0 11u 0.05u 60u 0.05u 61u 0 110u 0 120u 0.7u 160u 0.7u 170u 0)
.option method=gear reltol=1e-4 trtol=0.5
.control
tran 10n 210u 0 20n
meas tran v0 find v(vrest) at=9u
meas tran up1 max v(vrest) from=10u to=60u
meas tran dn1 min v(vrest) from=60u to=110u
meas tran up7 max v(vrest) from=110u to=160u
meas tran dn7 min v(vrest) from=160u to=210u
meas tran set1 find v(vrest) at=59u
meas tran set7 find v(vrest) at=159u
let up1_mv = (up1 - v0)*1000
let dn1_mv = (dn1 - v0)*1000
let up7_mv = (up7 - v0)*1000
let dn7_mv = (dn7 - v0)*1000
let set1_mv = (set1 - v0)*1000
let set7_mv = (set7 - v0)*1000
print up1_mv set1_mv dn1_mv up7_mv set7_mv dn7_mv
.endc
.end
