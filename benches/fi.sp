fi: spike rate at 0.5, 1, 2 and 5 nA of input, from rest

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

* RATES
* Each 200 ms run starts from rest with the input stepped at 11 us. The rate runs from the second
* rising edge to the last, which leaves out the first interval, the one that starts from rest.
let half = v(vdd)[0]/2
set half = $&half
* Each rate is printed as rate_<input in pA>pa_hz.
set unit = pa_hz
foreach input_pa 500 1000 2000 5000
  let current_a = $input_pa*1e-12
  alter @iin[pwl] = [ 0 0 10u 0 11u $&current_a ]
  tran 0.5u 200.011m 0 5u
  let end_ms = time[length(time) - 1]*1000
  if end_ms lt 200.0109
    echo "fi: the run at $input_pa pA ended at $&end_ms ms, before its 200 ms"
    quit 1
  end
  let k = 1
  let spikes = 0
  let second_s = -1
  let last_s = -1
  while k le 120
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
  if spikes ge 120
    echo "fi: 120 spikes or more at $input_pa pA, past the count"
    quit 1
  end
  if spikes lt 4
    echo "fi: $&spikes spikes at $input_pa pA, too few for a rate"
    quit 1
  end
  let rate_hz = (spikes - 2)/(last_s - second_s)
  echo rate_$input_pa$unit = $&rate_hz
end
.endc

.end
