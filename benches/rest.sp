rest: current from every supply and bias rail with no input

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0
Vrfr vrfr 0 0
Vadp vadp 0 0
xdut vdd 0 vrest vbleak vrfr vadp iin spike lif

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

* SOURCE CURRENTS
* Each rail counts with the magnitude of its own current, whether it sources or sinks, so current
* that flows from VDD into VREST is counted twice.
let vdd_na = abs(i(vdd))*1e9
let vrest_na = abs(i(vrest))*1e9
let vbleak_na = abs(i(vbleak))*1e9
let vrfr_na = abs(i(vrfr))*1e9
let vadp_na = abs(i(vadp))*1e9
let current_na = vdd_na + vrest_na + vbleak_na + vrfr_na + vadp_na

* FREE NODES
let membrane_v = v(iin)
let refractory_v = v(xdut.refractory)
let adaptation_v = v(xdut.adaptation)

print current_na
print vdd_na vrest_na vbleak_na vrfr_na vadp_na
print membrane_v refractory_v adaptation_v
.endc

.end
