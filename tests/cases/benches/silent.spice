* stand-in for lif: SPIKE is a pulse train that never rises, coupled to the membrane through 1 pF
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS 0
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
.ends lif
