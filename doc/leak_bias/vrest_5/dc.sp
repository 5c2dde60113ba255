dc: rest level, quiescent current and sink slope of the VREST rail alone

* SUPPLIES AND STAND-INS
* IB and IREF stand in for the column's reference, which is designed apart.
Vdd vdd 0 1.2
Ib ib 0 2n
Iref iref_feed iref 2n
Vref_feed iref_feed 0 1.2
Iload 0 vrest 0
xrail vdd 0 vrest ib iref vrest_rail

.control
* REST POINT
* The rail's supply current counts IB's diode and output from VDD, and IREF as if drawn from VDD.
op
let rest_mv = v(vrest)*1000
let top_mv = v(xrail.top)*1000
let gate_mv = v(xrail.gate)*1000
let supply_na = (-i(vdd) - i(vref_feed))*1e9
print rest_mv top_mv gate_mv supply_na

* SINK SWEEP
dc iload 0 10.1u 10n
meas dc v0 find v(vrest) at=0
meas dc v1 find v(vrest) at=1u
meas dc v7 find v(vrest) at=7u
meas dc v10 find v(vrest) at=10u
meas dc top10 find v(xrail.top) at=10u
let rout_1u_kohm = (v1 - v0)/1u/1000
let rout_10u_kohm = (v10 - v0)/10u/1000
let rise_7u_mv = (v7 - v0)*1000
let top_10u_mv = top10*1000
print rout_1u_kohm rout_10u_kohm rise_7u_mv top_10u_mv
.endc

.end
