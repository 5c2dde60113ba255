one: one neuron at 5 nA on the rail, the check that a rail's transient completes
* The deck runs in run/one*/CORNER/ with the rail that corners.sh copies in (RAIL=...).
Vdd vdd 0 {vdd}
Ib ib 0 2n
Iref 0 iref 2n
xrail vdd 0 vrest ib iref vrest_rail
Vbleak vbleak 0 0.27
Vrfr vrfr 0 0.2
Vadp vadp 0 0
Iin1 0 iin1 pwl(0 0 0.1m 0 0.1001m 5n)
x1 vdd 0 vrest vbleak vrfr vadp iin1 spike1 lif
.option method=gear reltol=1e-4 abstol=1e-14 nodedamping=1
.control
tran 0.5u 8m 0 5u
let last = time[length(time)-1]
let reached_ms = last*1000
print reached_ms
.endc
.end
