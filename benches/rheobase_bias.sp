rheobase bias: the rails that the drawn bias cell gives with the neuron at rest on them
* The operating point is also written out, and the confirmations start from it with every node held
* by .ic: at ss_cold their own operating point (with KLU) fell back to a transient one that left
* VREST at 13 mV, and the run stopped 13 us in.
Vdd vdd 0 {vdd}
Iin 0 iin dc 0
xbias vdd 0 vrest vbleak vrfr leak_bias
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif
.option method=gear
.control
op
let vrest_v = v(vrest)
let vbleak_v = v(vbleak)
let vrfr_v = v(vrfr)
print vrest_v vbleak_v vrfr_v
set filetype=binary
write bias_op.raw
.endc
.end
