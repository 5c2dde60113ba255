* stand-in for lif: SPIKE is a pulse train every 20 ms from 5 ms, two edges in the kick bench's 35 ms, coupled to the membrane through 1 pF
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS pulse(0 1.2 5m 1.6u 1.6u 1u 20m)
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
.ends lif
