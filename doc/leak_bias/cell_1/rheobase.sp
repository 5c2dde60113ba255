rheobase: least DC input current that fires the neuron, biased by the leak_bias schematic
* As benches/rheobase.sp, with VREST, VBLEAK and VRFR from the cell in place of the ideal VREST and
* the bench's replicas. VADP is VSS, as for the revised neuron. Only VDD and the input are ideal.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias

* INPUT
* The pulse is zero at the start of each transient, so every transient starts from rest.
Iin 0 iin dc 0 pulse(0 0 1u 1u 1u 1 2)
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif

.option method=gear

.control
* OPERATING POINT
* The sweep below starts from it, with the reference running.
op
print v(vrest) v(vbleak) v(vrfr)

* DC SWEEP
* The sweep also stops where the gain from IIN to SPIKE reaches (Cmem + Cfb)/Cfb = 11, because the
* kick through Cfb then outruns the membrane and the DC state is unstable. Beyond that point at 85 C
* the reset holds the DC state up, as the refractory node follows the partial SPIKE through its
* charger, and at ff SPIKE passes 0.1*VDD only near 1 nA.
let threshold = vecmax(v(vdd))/10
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
