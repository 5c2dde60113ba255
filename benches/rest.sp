rest: current that the supplies and bias rails deliver with no input

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrest vrest 0 0.2
Vbleak vbleak 0 0
Vrfr vrfr 0 0
Vadp vadp 0 0
xdut vdd vss vrest vbleak vrfr vadp iin spike lif

* LEAK BIAS REPLICA
Vreplica_drain replica_drain 0 0.5
Vreplica_gate replica_gate 0 0
Vreplica_rest replica_rest 0 0.2
xreplica replica_drain replica_gate replica_rest 0 sg13_lv_nmos w=0.5u l=2u ng=1

.control
* DEFAULT BIAS
dc vreplica_gate -0.4 0.8 2m
let replica_pa = -i(vreplica_drain)*1e12
meas dc vbleak_v find v(replica_gate) when replica_pa=300
alter vbleak dc = vbleak_v

* REST POINT
op

* SUPPLY CURRENT
* Each source's current is counted once, as what it delivers into the cell. VREST and VSS sink the
* rest, and what VREST sinks is printed apart, since a drawn rail will have to take it.
let vdd_na = -i(vdd)*1e9
let vrest_na = -i(vrest)*1e9
let vbleak_na = -i(vbleak)*1e9
let vrfr_na = -i(vrfr)*1e9
let vadp_na = -i(vadp)*1e9
let current_na = vdd_na*(vdd_na gt 0) + vrest_na*(vrest_na gt 0) + vbleak_na*(vbleak_na gt 0)
let current_na = current_na + vrfr_na*(vrfr_na gt 0) + vadp_na*(vadp_na gt 0)
let vrest_sink_na = i(vrest)*1e9
let vss_sink_na = i(vss)*1e9

* FREE NODES
let membrane_v = v(iin)
let refractory_v = v(xdut.refractory)
let adaptation_v = v(xdut.adaptation)

print current_na vrest_sink_na vss_sink_na
print vdd_na vbleak_na vrfr_na vadp_na
print membrane_v refractory_v adaptation_v
.endc

.end
