trip: membrane level at which SPIKE crosses half the supply, on the drawn bias cell

* The membrane is forced by a source while the cell makes VREST, VBLEAK and VRFR, so the first
* inverter's current as the membrane rises loads the cell's VREST as in use.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias
Vmem iin 0 0.2
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif

.control
dc vmem 0.2 1.0 0.5m
let half = v(vdd)[0]/2
meas dc level_v find v(iin) when v(spike)=$&half rise=1
let level_mv = level_v*1000
meas dc vrest_at_trip_v find v(vrest) when v(spike)=$&half rise=1
let vrest_at_trip_mv = vrest_at_trip_v*1000
print level_mv vrest_at_trip_mv
.endc

.end
