dc1: first look at the rail
Vdd vdd 0 1.2
Ib 0 ib 2n
Iref 0 iref 2n
Iload 0 vrest 0
Vss vss 0 0
xrail vdd vss vrest ib iref vrest_rail
.control
op
let vrest_mv = v(vrest)*1000
let x_mv = v(ib)*1000
let gate_mv = v(xrail.gate)*1000
let vb_mv = v(iref)*1000
let supply_na = -i(vdd)*1e9
print vrest_mv x_mv gate_mv vb_mv supply_na
dc iload 0 10u 0.1u
meas dc v0 find v(vrest) at=0
meas dc v1 find v(vrest) at=1u
meas dc v10 find v(vrest) at=10u
meas dc x10 find v(ib) at=10u
let r_0_1u_kohm = (v1-v0)/1u/1000
let r_0_10u_kohm = (v10-v0)/10u/1000
let x10_mv = x10*1000
print r_0_1u_kohm r_0_10u_kohm x10_mv
.endc
.end
