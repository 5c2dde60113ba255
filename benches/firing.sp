firing: spikes within 100 ms of a 1 nA input step and within 20 ms of a 5 nA step, from rest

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

* 100 MS AT 1 NA
* A 5 us step limit gives the same count at every corner as 0.5 us, in a tenth of the time.
tran 0.5u 100.011m 0 5u
let end_ms = time[length(time) - 1]*1000
if end_ms lt 100.0109
  echo "firing: the run ended at $&end_ms ms, before its 100 ms"
  quit 1
end

* SPIKE COUNT
* A rise that does not happen leaves its crossing at -1. The count stops at 40, which no corner
* reaches at 1 nA.
let half = v(vdd)[0]/2
set half = $&half
let spikes = 0
let first_ms = -1
let fifth_ms = -1
let k = 1
while k le 40
  let crossing_s = -1
  meas tran crossing_s when v(spike)=$half rise=$&k
  if crossing_s gt 0
    let spikes = k
    if k eq 1
      let first_ms = (crossing_s - 11u)*1000
    end
    if k eq 5
      let fifth_ms = (crossing_s - 11u)*1000
    end
  end
  let k = k + 1
end
if spikes ge 40
  echo "firing: 40 spikes or more, past the count"
  quit 1
end
print spikes first_ms fifth_ms

* CROWBAR CURRENT
* The first inverter's current returns to VREST. Its peak while the membrane ramps to the first
* spike is read up to where SPIKE leaves 1% of VDD, before the edge discharges fire_n.
if spikes ge 1
  let low = v(vdd)[0]/100
  set low = $&low
  meas tran first_half_s when v(spike)=$half rise=1
  meas tran edge_s when v(spike)=$low rise=last to=first_half_s
  let vrest_na = i(vrest)*1e9
  meas tran crowbar_na max vrest_na from=11u to=edge_s
  print crowbar_na
end

* 20 MS AT 5 NA
* The hold nodes are free here too, so a charger that conducts before the spike stalls the
* membrane under the trip level and leaves this count at zero.
alter @iin[pwl] = [ 0 0 10u 0 11u 5n ]
tran 0.5u 20.011m 0 5u
let end_ms = time[length(time) - 1]*1000
if end_ms lt 20.0109
  echo "firing: the run at 5 nA ended at $&end_ms ms, before its 20 ms"
  quit 1
end
let spikes_5na = 0
let k = 1
while k le 40
  let crossing_s = -1
  meas tran crossing_s when v(spike)=$half rise=$&k
  if crossing_s gt 0
    let spikes_5na = k
  end
  let k = k + 1
end
if spikes_5na ge 40
  echo "firing: 40 spikes or more at 5 nA, past the count"
  quit 1
end
print spikes_5na
.endc

.end
