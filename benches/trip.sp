trip: membrane level at which SPIKE crosses half the supply, on the drawn bias cell

* The membrane is forced by a source while the cell makes VREST, VBLEAK and VRFR, so the first
* inverter's current as the membrane rises loads the cell's VREST as in use.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias
Vmem iin 0 0.2
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif

* At tt_cold the first operating point converged only by ngspice's transient fallback. A nodeset on the
* cell's two PMOS gate lines (a guess, released after the first point) lets it converge directly, with
* the same trip level within 0.1 uV.
.nodeset v(xbias.vp)=0.85 v(xbias.gr)=0.7

.control
* The row's range is 450 mV to 750 mV; steps of 2 mV from 0.4 V to 0.8 V, with the crossing
* interpolated. A trip level outside the sweep leaves no figure, which fails the row. Against 1 mV
* steps from 0.3 V the levels moved by at most 0.4 mV at seven corners and the sigma over 40 samples
* from 12.03 mV to 12.05 mV.
dc vmem 0.4 0.8 2m
let half = v(vdd)[0]/2
meas dc level_v find v(iin) when v(spike)=$&half rise=1
let level_mv = level_v*1000
meas dc vrest_at_trip_v find v(vrest) when v(spike)=$&half rise=1
let vrest_at_trip_mv = vrest_at_trip_v*1000
print level_mv vrest_at_trip_mv
.endc

.end
