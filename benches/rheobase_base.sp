rheobase confirmation: the neuron on the drawn bias cell, only VDD and the input ideal
* rheobase.py adds the input source and runs the transient in segments.
Vdd vdd 0 {vdd}
xbias vdd 0 vrest vbleak vrfr leak_bias
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif
.option method=gear
.end
