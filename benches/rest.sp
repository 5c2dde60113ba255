rest: supply current of one neuron at rest on the drawn bias cell, with its share of the cell

* SUPPLIES
* The cell and the neuron have supplies of their own, so that each current is counted once, and a
* meter between the cell's VREST and the neuron's reads what the neuron returns through the rail.
* One cell serves ten neurons (design review DR-14), so each neuron carries a tenth of its supply.
Vdd vdd 0 {vdd}
Vdd_neuron vdd_neuron 0 {vdd}
Vss_neuron vss_neuron 0 0
Vrest_meter vrest vrest_neuron 0
xbias vdd 0 vrest vbleak vrfr leak_bias

* NEURON
* Its adaptation leak has its gate on VSS, as the cell makes no VADP.
Iin 0 iin dc 0
xdut vdd_neuron vss_neuron vrest_neuron vbleak vrfr 0 iin spike lif

.control
* REST POINT
op

* SUPPLY CURRENT
let vdd_na = -i(vdd_neuron)*1e9
let cell_na = -i(vdd)*1e9
let current_na = vdd_na + cell_na/10
let vrest_sink_na = -i(vrest_meter)*1e9
let vss_sink_na = i(vss_neuron)*1e9

* FREE NODES
* The reset and the adaptation sink have their sources on VREST. Each margin is how far the gate
* rests below that source, and a hold node resting above VREST makes it negative.
let membrane_v = v(iin)
let refractory_v = v(xdut.refractory)
let adaptation_v = v(xdut.adaptation)
let vrest_v = v(vrest_neuron)
let reset_margin_mv = (vrest_v - refractory_v)*1000
let sink_margin_mv = (vrest_v - adaptation_v)*1000

print current_na vdd_na cell_na vrest_sink_na vss_sink_na
print membrane_v refractory_v adaptation_v vrest_v
print reset_margin_mv sink_margin_mv
.endc

.end
