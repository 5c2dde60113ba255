* stand-in for lif: SPIKE is a pulse train every 1.67 ms from 1 ms, 120 edges in 200 ms, coupled to the membrane through 1 pF
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS pulse(0 1.2 1m 1.6u 1.6u 1u 1.67m)
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
.ends lif
