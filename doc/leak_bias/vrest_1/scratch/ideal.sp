ideal: current that one neuron returns to an ideal VREST
Vdd vdd 0 1.2
Vrest vrest 0 0.2
Vbleak vbleak 0 0.15
Vrfr vrfr 0 0
Vadp vadp 0 0
Iin 0 iin pwl(0 30n 100u 30n 101u 1n)
xn vdd 0 vrest vbleak vrfr vadp iin spike lif
.option method=gear reltol=1e-4 trtol=0.5
.control
tran 0.1u 5m 0 2u
let irest = i(vrest)
meas tran peak_na max irest from=0 to=5m
meas tran spike_s when v(spike)=0.6 rise=1
meas tran crowbar_na max irest from=0 to=spike_s
let after = spike_s + 0.5m
meas tran reset_pc integ irest from=spike_s to=after
meas tran reset_peak max irest from=spike_s to=after
meas tran reset_peak_s when irest=reset_peak from=spike_s
print peak_na crowbar_na reset_pc reset_peak spike_s reset_peak_s
wrdata ideal.txt irest v(iin) v(spike) v(xn.refractory)
.endc
.end
