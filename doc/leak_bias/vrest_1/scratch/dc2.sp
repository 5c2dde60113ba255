dc2: rail levels and sink slope
Vdd vdd 0 1.2
Ib ib 0 2n
Iref 0 iref 2n
Iload 0 vrest 0
Vss vss 0 0
xrail vdd vss vrest ib iref vrest_rail
.control
op
let vrest_mv = v(vrest)*1000
let top_mv = v(xrail.top)*1000
let gate_mv = v(xrail.gate)*1000
let drain_mv = v(xrail.m1_drain)*1000
let vb_mv = v(xrail.vb)*1000
let supply_na = -i(vdd)*1e9 + 2
print vrest_mv top_mv gate_mv drain_mv vb_mv supply_na
dc iload 0 10u 0.1u
meas dc v0 find v(vrest) at=0
meas dc v1 find v(vrest) at=1u
meas dc v7 find v(vrest) at=7u
meas dc v10 find v(vrest) at=10u
meas dc x7 find v(xrail.top) at=7u
let r_1u_kohm = (v1-v0)/1u/1000
let d7_mv = (v7-v0)*1000
let d10_mv = (v10-v0)*1000
let x7_mv = x7*1000
print r_1u_kohm d7_mv d10_mv x7_mv
.endc
.end
