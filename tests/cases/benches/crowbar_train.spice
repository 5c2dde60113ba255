* stand-in for lif: SPIKE is a pulse train every 10 ms from 5 ms, coupled to the membrane through 1 pF,
* and a current into VREST that peaks at 50 nA at 4 ms and at 400 nA during the first edge
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS pulse(0 1.2 5m 1.6u 1.6u 1u 10m)
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
Icrowbar VDD VREST pwl(0 0 4m 50n 4.99m 20n 5.0002m 20n 5.0003m 400n 5.0012m 400n 5.0013m 0)
.ends lif
