energy: energy drawn from the supply per spike at 1 nA of input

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
Iin 0 iin dc 0 pwl(0 0 10u 0 11u 1n)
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

.option method=gear trtol=0.5 reltol=1e-4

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

* 200 MS AT 1 NA
tran 0.5u 200.011m 0 5u
let end_ms = time[length(time) - 1]*1000
if end_ms lt 200.0109
  echo "energy: the run ended at $&end_ms ms, before its 200 ms"
  quit 1
end
let half = v(vdd)[0]/2
set half = $&half
let k = 1
let spikes = 0
let second_s = -1
let last_s = -1
while k le 60
  let crossing_s = -1
  meas tran crossing_s when v(spike)=$half rise=$&k
  if crossing_s gt 0
    let spikes = k
    if k eq 2
      let second_s = crossing_s
    end
    let last_s = crossing_s
  end
  let k = k + 1
end
if spikes ge 60
  echo "energy: 60 spikes or more, past the count"
  quit 1
end
if spikes lt 4
  echo "energy: $&spikes spikes, too few for whole periods"
  quit 1
end

* ENERGY OVER WHOLE PERIODS
* From the second rising edge to the last, every current that VDD delivers counts once. The VREST
* source's share is printed apart: it takes back the first inverter's current and the reset charge.
let vdd_w = -v(vdd)*i(vdd)
let vrest_w = -v(vrest)*i(vrest)
meas tran vdd_j integ vdd_w from=second_s to=last_s
meas tran vrest_j integ vrest_w from=second_s to=last_s
let periods = spikes - 2
let per_spike_pj = vdd_j/periods*1e12
let vrest_per_spike_pj = vrest_j/periods*1e12
let period_ms = (last_s - second_s)/periods*1000
print per_spike_pj vrest_per_spike_pj period_ms periods
.endc

.end
