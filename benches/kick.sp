kick: membrane step across the output edge while the neuron fires freely at 1 nA

* SUPPLIES AND BIASES
* The drawn bias cell makes VREST, VBLEAK and VRFR; only VDD and the input are ideal.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias

* INPUT
Iin 0 iin dc 0 pwl(0 0 10u 0 11u 1n)
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif

* With the default tolerances an edge is taken in a few steps, or in one, and the membrane's peak
* reads up to 6 mV low. At trtol 0.5 and reltol 1e-4 every edge holds 20 points or more, and the
* kick agrees with trtol 0.1 within 0.5 mV. Between edges the step may grow to 10 us: on the extracted
* neuron with ideal rails 5 us moved the kicks by under 0.02 mV and the spike times by under 0.002%
* against a 0.2 us limit, and on the cell 10 us moved the kicks by under 0.005 mV against 5 us. On
* the drawn cell single runs stop (time step too small at the first node of the cell's gate stack)
* at five of seven corners with a 5 us limit and at three with 2 us, so sign-off runs this deck in
* segments (benches/segmented.py) and measures the joined waveforms.
.option method=gear trtol=0.5 reltol=1e-4

.control
* FREE FIRING
* Every edge of a fixed 35 ms run is read. A rise that does not happen leaves its crossing at -1.
tran 0.2u 35m 0 10u
let half = v(vdd)[0]/2
set half = $&half
let end_ms = time[length(time) - 1]*1000
if end_ms lt 34.9999
  echo "kick: the run ended at $&end_ms ms, before its 35 ms"
  quit 1
end
let spikes = 0
let k = 1
while k le 20
  let crossing_s = -1
  meas tran crossing_s when v(spike)=$half rise=$&k
  if crossing_s gt 0
    let spikes = k
  end
  let k = k + 1
end
if spikes lt 3
  echo "kick: only $&spikes spikes in 35 ms, too few edges to read"
  quit 1
end

* EACH EDGE
* The edge starts where SPIKE last leaves 1% of VDD before it crosses half. The membrane's ramp
* from the input is taken out with its slope 100 us to 200 us before that point, up to the half
* crossing. The step ends at the membrane's peak within 1 us of the half crossing.
let low = v(vdd)[0]/100
let lower = v(vdd)[0]/10
let upper = v(vdd)[0]*0.9
set low = $&low
let inside = (v(spike) gt lower)*(v(spike) lt upper)
let k = 1
while k le spikes
  meas tran half_s when v(spike)=$half rise=$&k
  meas tran start_s when v(spike)=$low rise=last to=half_s
  let before_s = start_s - 200u
  let late_s = start_s - 100u
  let peak_end_s = half_s + 1u
  meas tran before_v find v(iin) at=before_s
  meas tran late_v find v(iin) at=late_s
  meas tran start_v find v(iin) at=start_s
  meas tran peak_v max v(iin) from=start_s to=peak_end_s
  meas tran spike_high_v max v(spike) from=start_s to=peak_end_s
  let slope = (late_v - before_v)/(late_s - before_s)
  let kick_mv = (peak_v - start_v - slope*(half_s - start_s))*1000

  * A rising edge that holds fewer than four time points between 10% and 90% of the swing leaves
  * the peak unresolved, and the run fails.
  meas tran top_s when v(spike)=$&upper rise=1 from=start_s
  let window = inside*(time gt start_s)*(time lt top_s)
  let edge_points = floor(mean(window)*length(window) + 0.5)
  print kick_mv spike_high_v edge_points
  if edge_points lt 4
    echo "kick: edge $&k holds only $&edge_points time points between 10% and 90% of VDD"
    quit 1
  end
  let k = k + 1
end
.endc

.end
