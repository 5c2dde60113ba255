* stand-in for lif: SPIKE is a pulse train every 10 ms from 5 ms, coupled to the membrane through 1 pF
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS pulse(0 1.2 5m 1.2u 1.2u 1u 10m)
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
.ends lif
