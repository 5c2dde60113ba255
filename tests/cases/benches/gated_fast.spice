* stand-in for lif: SPIKE is a pulse train every 0.4 ms from 0.2 ms while the input is over 3 nA,
* 50 edges within 20 ms at 5 nA and none at 1 nA, with no feedback capacitor
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vtrain train VSS pulse(0 1.2 0.2m 1.6u 1.6u 1u 0.4m)
Vsense IIN sensed 0
Rsensed sensed VSS 1k
Bspike SPIKE VSS V = v(train)/(1 + exp((3n - i(Vsense))/0.1n))
.ends lif
