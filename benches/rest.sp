rest: current that the supplies and bias rails deliver with no input

* SUPPLIES AND BIASES
* VBLEAK and VRFR start near their typical levels, so that the first operating point, taken before
* the replicas set them, has the leak and the refractory discharge on. From 0 V it converged only
* through the transient fallback, with the membrane and the refractory node held by picoamps.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrest vrest 0 0.2
Vbleak vbleak 0 0.27
Vrfr vrfr 0 0.2
Vadp vadp 0 0
xdut vdd vss vrest vbleak vrfr vadp iin spike lif

* LEAK BIAS REPLICA
Vreplica_drain replica_drain 0 0.5
Vreplica_gate replica_gate 0 0
Vreplica_rest replica_rest 0 0.2
xreplica replica_drain replica_gate replica_rest 0 sg13_lv_nmos w=0.5u l=2u ng=1

* REFRACTORY DISCHARGE REPLICA
* A copy of the discharge device with its drain at the middle of the refractory node's swing.
Vdischarge_drain discharge_drain 0 0.5
Vdischarge_gate discharge_gate 0 0.2
xdischarge discharge_drain discharge_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
* DEFAULT BIAS
dc vreplica_gate -0.4 0.8 2m
let replica_pa = -i(vreplica_drain)*1e12
meas dc vbleak_v find v(replica_gate) when replica_pa=300
alter vbleak dc = vbleak_v
dc vdischarge_gate 0 0.8 1m
let discharge_na = -i(vdischarge_drain)*1e9
meas dc vrfr_v find v(discharge_gate) when discharge_na=0.56
alter vrfr dc = vrfr_v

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
* The reset and the adaptation sink have their sources on VREST. Each margin is how far the gate
* rests below that source, and a hold node resting above VREST makes it negative.
let membrane_v = v(iin)
let refractory_v = v(xdut.refractory)
let adaptation_v = v(xdut.adaptation)
let reset_margin_mv = (v(vrest) - refractory_v)*1000
let sink_margin_mv = (v(vrest) - adaptation_v)*1000

print current_na vrest_sink_na vss_sink_na
print vdd_na vbleak_na vrfr_na vadp_na
print membrane_v refractory_v adaptation_v
print reset_margin_mv sink_margin_mv
.endc

.end
