adaptation: last over first interspike interval at 500 pA for 500 ms

* SUPPLIES AND BIASES
* VBLEAK and VRFR start near their typical levels, so that the first operating point, taken before
* the replicas set them, has the leak and the refractory discharge on. From 0 V it converged only
* through the transient fallback, with the membrane and the refractory node held by picoamps.
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0.27
Vrfr vrfr 0 0.2
Vadp vadp 0 0

* INPUT
Iin 0 iin dc 0 pwl(0 0 1m 0 1.001m 500p)
xdut vdd 0 vrest vbleak vrfr vadp iin spike lif

* LEAK BIAS REPLICA
* The replica is the bench's own device and has its own rails, so a fault that resizes the cell's
* leak leaves it alone and its current is not drawn from the neuron's VREST.
Vreplica_drain replica_drain 0 0.5
Vreplica_gate replica_gate 0 0
Vreplica_rest replica_rest 0 0.2
xreplica replica_drain replica_gate replica_rest 0 sg13_lv_nmos w=0.5u l=2u ng=1

* REFRACTORY DISCHARGE REPLICA
* A copy of the discharge device with its drain at the middle of the refractory node's swing.
Vdischarge_drain discharge_drain 0 0.5
Vdischarge_gate discharge_gate 0 0.2
xdischarge discharge_drain discharge_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.option method=gear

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

* 500 MS AT 500 PA
* At 500 pA the membrane crosses the trip level slowly, and Gear integration damps the regeneration
* unless the step is short. Steps of 50 us lengthened the intervals at tt and 85 C by 26% and gave
* no spike at all at ff and 85 C. Steps of 20 us and 5 us agree within 0.1% at typical and at tt
* and 85 C, and the run takes 5 us for the slower crossing at ff and 85 C.
tran 5u 501m 0 5u
let end_ms = time[length(time) - 1]*1000
if end_ms lt 500.9999
  echo "adaptation: the run ended at $&end_ms ms, before its 501 ms"
  quit 1
end

* FIRST AND LAST INTERVALS
let half = v(vdd)[0]/2
set half = $&half
meas tran first_s when v(spike)=$half rise=1
meas tran second_s when v(spike)=$half rise=2
meas tran last_s when v(spike)=$half rise=last
let before_end_s = last_s - 10u
meas tran before_s when v(spike)=$half rise=last to=before_end_s
meas tran peak_adaptation_v max v(xdut.adaptation) from=1m to=501m
let first_ms = (second_s - first_s)*1000
let last_ms = (last_s - before_s)*1000
let ratio = last_ms/first_ms
print ratio first_ms last_ms peak_adaptation_v
.endc

.end
