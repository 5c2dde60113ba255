firing: spikes within 100 ms of a 1 nA input step at the default bias

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0
Vrfr vrfr 0 0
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

.option method=gear trtol=0.5 reltol=1e-4

.control
* DEFAULT BIAS
dc vreplica_gate -0.4 0.8 2m
let replica_pa = -i(vreplica_drain)*1e12
meas dc vbleak_v find v(replica_gate) when replica_pa=300
alter vbleak dc = vbleak_v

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
.endc

.end
