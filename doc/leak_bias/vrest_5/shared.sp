shared: ten neurons on one VREST that is an ideal source behind a resistance, without the rail
* shared.sh writes the resistance, the integration method and the step limit into copies of this
* deck. Nine neurons are stepped to 5 nA at 1 ms, and the run prints how far it got.
Vdd vdd 0 {vdd}
Vsource source 0 0.1637
Rsource source vrest RSOURCE
Vbleak vbleak 0 0.23
Vrfr vrfr 0 0.201
Vadp vadp 0 0
Iin1 0 iin1 0
x1 vdd 0 vrest vbleak vrfr vadp iin1 spike1 lif
Iin2 0 iin2 pwl(0 0 1m 0 1.001m 5n)
x2 vdd 0 vrest vbleak vrfr vadp iin2 spike2 lif
Iin3 0 iin3 pwl(0 0 1m 0 1.001m 5n)
x3 vdd 0 vrest vbleak vrfr vadp iin3 spike3 lif
Iin4 0 iin4 pwl(0 0 1m 0 1.001m 5n)
x4 vdd 0 vrest vbleak vrfr vadp iin4 spike4 lif
Iin5 0 iin5 pwl(0 0 1m 0 1.001m 5n)
x5 vdd 0 vrest vbleak vrfr vadp iin5 spike5 lif
Iin6 0 iin6 pwl(0 0 1m 0 1.001m 5n)
x6 vdd 0 vrest vbleak vrfr vadp iin6 spike6 lif
Iin7 0 iin7 pwl(0 0 1m 0 1.001m 5n)
x7 vdd 0 vrest vbleak vrfr vadp iin7 spike7 lif
Iin8 0 iin8 pwl(0 0 1m 0 1.001m 5n)
x8 vdd 0 vrest vbleak vrfr vadp iin8 spike8 lif
Iin9 0 iin9 pwl(0 0 1m 0 1.001m 5n)
x9 vdd 0 vrest vbleak vrfr vadp iin9 spike9 lif
Iin10 0 iin10 pwl(0 0 1m 0 1.001m 5n)
x10 vdd 0 vrest vbleak vrfr vadp iin10 spike10 lif
.option METHOD abstol=1e-14
.control
tran 0.5u 6m 0 MAXSTEP
let reached_ms = time[length(time)-1]*1000
print reached_ms
meas tran second_spike_ms when v(spike2)=0.6 rise=2
.endc
.end
