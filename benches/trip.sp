trip: membrane level at which SPIKE crosses half the supply

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0.2
Vrfr vrfr 0 0
Vadp vadp 0 0

* MEMBRANE
Vmem iin 0 0.2
xdut vdd 0 vrest vbleak vrfr vadp iin spike lif

.control
dc vmem 0.2 1.0 0.5m
let half = v(vdd)[0]/2
meas dc level_v find v(iin) when v(spike)=$&half rise=1
let level_mv = level_v*1000
print level_mv
.endc

.end
