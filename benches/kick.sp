kick: membrane step coupled through Cfb across one output edge

* SUPPLIES AND BIASES
* VRFR and VADP sit at VDD so that both dischargers hold their nodes near VSS, which keeps the
* reset and the adaptation sink off through the edge. The leak gate is below VREST, so it is off.
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0
Vrfr vrfr 0 {vdd}
Vadp vadp 0 {vdd}

* INPUT
Iin 0 iin 10n
xdut vdd 0 vrest vbleak vrfr vadp iin spike lif
.ic v(iin)=0.2

* Trapezoidal integration rings on SPIKE after the edge.
.option method=gear

.control
tran 1u 1m 0 1u

* EDGE TIMES
let low = v(vdd)[0]*0.01
let half = v(vdd)[0]/2
meas tran edge_start_s when v(spike)=$&low rise=1
meas tran edge_mid_s when v(spike)=$&half rise=1
let ramp_start_s = edge_start_s - 20u
let settled_s = edge_mid_s + 2u

* MEMBRANE ACROSS THE EDGE
* The input ramp over the window is taken out with the slope measured just before it.
meas tran ramp_start_v find v(iin) at=ramp_start_s
meas tran edge_start_v find v(iin) at=edge_start_s
meas tran settled_v find v(iin) at=settled_s
let slope = (edge_start_v - ramp_start_v)/(edge_start_s - ramp_start_s)
let kick_mv = (settled_v - edge_start_v - slope*(settled_s - edge_start_s))*1000

* HOLD CHECK
meas tran spike_high_v find v(spike) at=settled_s
meas tran refractory_v find v(xdut.refractory) at=settled_s
meas tran adaptation_v find v(xdut.adaptation) at=settled_s

print kick_mv
.endc

.end
