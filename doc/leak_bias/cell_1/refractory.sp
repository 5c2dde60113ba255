refractory: hold of the reset after a spike, biased by the leak_bias schematic
* As benches/refractory.sp, with VREST, VBLEAK and VRFR from the cell in place of the ideal VREST
* and the bench's replicas. VADP is VSS. Only VDD and the input are ideal.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias

* INPUT
Iin 0 iin dc 0 pwl(0 0 100u 0 101u 10n)
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif

.option method=gear

.control
* OPERATING POINT
* The run below starts from it, with the reference running.
op

* TWO SPIKES AT 10 NA
* The run pauses at the onset of each spike and ends at the second, because every spike edge can
* end a run with a time step too small in the kit's models. Steps of 2 us moved a 2 ms hold at ss
* and 0 C by up to 30%, and steps of 1 us agree with 0.5 us within 6%.
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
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
