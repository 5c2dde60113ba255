refractory: hold of the reset after a spike, from two spikes under a strong input step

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
Iin 0 iin dc 0 pwl(0 0 100u 0 101u 10n)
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

* TWO SPIKES AT 10 NA
* The run pauses at the onset of each spike and ends at the second, because every spike edge can
* end a run with a time step too small in the kit's models. Steps of 2 us moved a 2 ms hold at ss
* and 0 C by up to 30%, and steps of 1 us agree with 0.5 us within 6%.
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
set half = $&half
set low = $&low
stop when v(spike) > $half
tran 1u 8m 0 1u
delete all
stop when v(spike) < $low
resume
delete all
stop when v(spike) > $half
resume

* A run that stops neither at its second spike nor at 8 ms has aborted.
let last_ms = time[length(time) - 1]*1000
let last_v = v(spike)[length(time) - 1]
if (last_ms lt 7.9999) and (last_v lt $half)
  echo "refractory: the run ended at $&last_ms ms, before its second spike or its 8 ms"
  quit 1
end

* HOLD
* The second spike comes one hold plus one charge from rest after the first. The charge is taken
* as the latency of the first spike, which starts from the same membrane level. A run without a
* second spike ends at 8 ms and prints its hold as a lower bound.
meas tran first_s when v(spike)=$half rise=1
let second_s = time[length(time) - 1]
meas tran peak_refractory_v max v(xdut.refractory) from=first_s to=second_s
let latency_ms = (first_s - 101u)*1000
let interval_ms = (second_s - first_s)*1000
let time_ms = interval_ms - latency_ms
print time_ms interval_ms latency_ms peak_refractory_v
.endc

.end
