neurons_1: one neuron tripping on the drawn VREST rail

* SUPPLIES AND STAND-INS
* IB and IREF stand in for the column's reference, which is designed apart.
Vdd vdd 0 1.2
Ib ib 0 2n
Iref 0 iref 2n
xrail vdd 0 vrest ib iref vrest_rail

* NEURON BIASES
Ebleak vbleak bleak_offset vrest 0 1
Vbleak_offset bleak_offset 0 -0.05
Vrfr vrfr 0 0
Vadp vadp 0 0

* FIRING NEURONS
Iin1 0 iin1 pwl(0 0 1u 0 2u 30n 80u 30n 81u 3n)
xn1 vdd 0 vrest vbleak vrfr vadp iin1 spike1 lif

* QUIET NEURON
* Its membrane is held just under its own trip level, found on the same rail before the run.
Vhold iin_quiet 0 0.3
xquiet vdd 0 vrest vbleak vrfr vadp iin_quiet spike_quiet lif

.option method=gear reltol=1e-4 trtol=0.5 nodedamping=1

.control
* QUIET TRIP LEVEL
dc vhold 0.42 0.72 2m
meas dc quiet_trip_v find v(iin_quiet) when v(spike_quiet)=0.6 rise=1
let hold_v = quiet_trip_v - 0.010
alter vhold dc = hold_v

* RUN
* At the cold corners the cell can fire once from its operating point, so only an edge after
* the precharge counts.
* The run is bounded by its step limit. A run that stops short of 4.5 ms is a failed run.
tran 0.1u 4.5m 0 1u
let end_ms = time[length(time) - 1]*1000
if end_ms lt 4.4999
  echo "run ended early at $&end_ms ms"
  quit 1
end
meas tran rest_v find v(vrest) at=1u
let spike_s = -1
meas tran spike_s when v(spike1)=0.6 rise=1 from=0.1m
if spike_s lt 0
  echo "run ended early: no spike within 4.5 ms"
  quit 1
end

* CROWBAR WINDOW
* From the end of the precharge to the first output edge.
let settled_s = 0.1m
meas tran crowbar_high max v(vrest) from=settled_s to=spike_s
meas tran crowbar_low min v(vrest) from=settled_s to=spike_s
meas tran crowbar_supply min i(vdd) from=settled_s to=spike_s
let crowbar_ua = -crowbar_supply*1e6

* RESET WINDOW
let after_s = spike_s + 1m
meas tran reset_high max v(vrest) from=spike_s to=after_s
meas tran reset_low min v(vrest) from=spike_s to=after_s
meas tran reset_high_s when v(vrest)=reset_high from=spike_s

* QUIET NEURON
* Its trip level follows VREST one for one, so its margin is the 10 mV hold less any dip of VREST.
meas tran quiet_spike_v max v(spike_quiet) from=settled_s to=4.5m
let rest_mv = rest_v*1000
let spike_ms = spike_s*1000
let crowbar_up_mv = (crowbar_high - rest_v)*1000
let crowbar_down_mv = (crowbar_low - rest_v)*1000
let reset_up_mv = (reset_high - rest_v)*1000
let reset_down_mv = (reset_low - rest_v)*1000
let margin_mv = 10 + (crowbar_down_mv < reset_down_mv)*crowbar_down_mv + (crowbar_down_mv >= reset_down_mv)*reset_down_mv
print rest_mv spike_ms
print crowbar_ua crowbar_up_mv crowbar_down_mv reset_up_mv reset_down_mv
print quiet_spike_v margin_mv
wrdata neurons.txt v(vrest) v(iin1) v(spike1) v(spike_quiet) v(xrail.top) v(xrail.gate)
.endc

.end
