energy_hand: DC currents of the neuron with its membrane held, for the energy's hand model
Vdd vdd 0 {vdd}
Vrest vrest 0 0.2
Vbleak vbleak 0 0.27
Vrfr vrfr 0 0.2
Vadp vadp 0 0
Vmem iin 0 0.2
xdut vdd 0 vrest vbleak vrfr vadp iin spike lif
Vreplica_drain replica_drain 0 0.5
Vreplica_gate replica_gate 0 0
Vreplica_rest replica_rest 0 0.2
xreplica replica_drain replica_gate replica_rest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vdischarge_drain discharge_drain 0 0.5
Vdischarge_gate discharge_gate 0 0.2
xdischarge discharge_drain discharge_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
.control
dc vreplica_gate -0.4 0.8 2m
let replica_pa = -i(vreplica_drain)*1e12
meas dc vbleak_v find v(replica_gate) when replica_pa=300
alter vbleak dc = vbleak_v
dc vdischarge_gate 0 0.8 1m
let discharge_na = -i(vdischarge_drain)*1e9
meas dc vrfr_v find v(discharge_gate) when discharge_na=0.56
alter vrfr dc = vrfr_v
dc vmem 0.2 1.2 1m
set wr_singlescale
set wr_vecnames
let supply_a = -i(vdd)
let node_a = -i(vmem)
let rest_in_a = i(vrest)
wrdata hand.txt supply_a node_a v(spike) rest_in_a v(xdut.fire_n)
.endc
.end
