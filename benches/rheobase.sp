rheobase: least DC input current that fires the neuron at the default leak bias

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
* The pulse is zero at the start of each transient, so every transient starts from rest.
Iin 0 iin dc 0 pulse(0 0 1u 1u 1u 1 2)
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
* VBLEAK is read from a gate sweep of the replica at 300 pA. A feedback loop to the same point
* found a false operating point with the gate tens of volts below VSS.
dc vreplica_gate -0.4 0.8 2m
let replica_pa = -i(vreplica_drain)*1e12
meas dc vbleak_v find v(replica_gate) when replica_pa=300
alter vbleak dc = vbleak_v
dc vdischarge_gate 0 0.8 1m
let discharge_na = -i(vdischarge_drain)*1e9
meas dc vrfr_v find v(discharge_gate) when discharge_na=0.56
alter vrfr dc = vrfr_v

* DC SWEEP
* The sweep also stops where the gain from IIN to SPIKE reaches (Cmem + Cfb)/Cfb = 11, because the
* kick through Cfb then outruns the membrane and the DC state is unstable. Beyond that point at 85 C
* the reset holds the DC state up, as the refractory node follows the partial SPIKE through its
* charger, and at ff SPIKE passes 0.1*VDD only near 1 nA.
let threshold = v(vdd)[0]/10
set threshold = $&threshold
dc iin 0 20n 5p
* larger of both, 1 at either limit
let gain_part = deriv(v(spike))/deriv(v(iin))/11
let spike_part = v(spike)/$threshold
let onset = gain_part + (spike_part - gain_part)*(spike_part gt gain_part)
meas dc swept_a when onset=1 rise=1
let below_a = 0.9*swept_a
let above_a = 1.1*swept_a
let swept_pa = swept_a*1e12
set below = $&below_a
set above = $&above_a
set swept = $&swept_pa

* CONFIRMATIONS
* Both runs stop at the first spike. Long steps let Gear integration damp the regeneration, so a
* quiet run can be an artefact. On an earlier cell at ff_hot the first spike at 1.1 times came at
* 21.4 ms with 20 us steps and at 17.69 ms with 5 us, 2 us, 1 us and 0.5 us steps. On the extracted
* neuron a 5 us limit moved the first spike by under 0.03% against 2 us at every corner.
let half = v(vdd)[0]/2
set half = $&half
stop when v(spike) > $half

alter @iin[pulse] = [ 0 $below 1u 1u 1u 1 2 ]
tran 2u 250m 0 5u
let peak = vecmax(v(spike))
set peak_below = $&peak
let end_ms = time[length(time) - 1]*1000
set below_ms = $&end_ms

alter @iin[pulse] = [ 0 $above 1u 1u 1u 1 2 ]
tran 2u 250m 0 5u
let peak = vecmax(v(spike))
set peak_above = $&peak

* A run that ends before its 250 ms without a spike has aborted and is not a quiet run.
if ($below_ms lt 249.9999) and ($peak_below lt $half)
  echo "rheobase not confirmed: the run at 0.9 times $swept pA ended at $below_ms ms"
  quit 1
end

if ($peak_below lt $half) and ($peak_above gt $half)
  let current_pa = $swept
  let first_spike_ms = time[length(time) - 1]*1000
  print current_pa first_spike_ms
else
  echo "rheobase not confirmed: swept $swept pA, SPIKE peaks $peak_below V at 0.9 times and $peak_above V at 1.1 times over 250 ms"
  quit 1
end
.endc

.end
