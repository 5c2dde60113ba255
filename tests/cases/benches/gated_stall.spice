* stand-in for lif: SPIKE is a pulse train every 10 ms from 5 ms while the input is under 3 nA, so
* it fires at 1 nA and stalls at 5 nA; it has no feedback capacitor, which would close a loop from
* SPIKE through the sensed input back to SPIKE
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vtrain train VSS pulse(0 1.2 5m 1.6u 1.6u 1u 10m)
Vsense IIN sensed 0
Rsensed sensed VSS 1k
Bspike SPIKE VSS V = v(train)/(1 + exp((i(Vsense) - 3n)/0.1n))
.ends lif
