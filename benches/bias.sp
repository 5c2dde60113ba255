bias: the bias cell's rails and currents at its operating point, with one neuron at rest on them

* SUPPLIES
* The cell and the neuron have supplies of their own, so that each current is counted once: what
* the neuron returns through VREST leaves through the cell's VREST sink to VSS, not through VDD.
Vdd vdd 0 {vdd}
Vdd_neuron vdd_neuron 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias

* ONE NEURON AT REST
* Its adaptation leak has its gate on VSS, as the cell makes no VADP.
Iin 0 iin dc 0
xneuron vdd_neuron 0 vrest vbleak vrfr 0 iin spike lif

* TEST DEVICES
* A copy of the neuron's leak (W 0.5 um, L 2 um, source on VREST) and one of its refractory discharge
* (W 0.15 um, L 0.13 um, source on VSS), each with its drain at 0.5 V, the middle of its node's swing.
Vleak_drain leak_drain 0 0.5
xleak leak_drain vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vrfr_drain rfr_drain 0 0.5
xrfr rfr_drain vrfr 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
op
let vrest_mv = v(vrest)*1000
let vbleak_mv = v(vbleak)*1000
let vrfr_mv = v(vrfr)*1000
let leak_pa = -i(vleak_drain)*1e12
let rfr_na = -i(vrfr_drain)*1e9
let supply_na = -i(vdd)*1e9
let neuron_na = -i(vdd_neuron)*1e9
* DR-14: one cell serves ten neurons, so each neuron carries a tenth of the cell's supply.
let per_neuron_na = supply_na/10 + neuron_na
print vrest_mv vbleak_mv vrfr_mv leak_pa rfr_na supply_na neuron_na per_neuron_na
.endc
.end
