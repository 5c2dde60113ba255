* stand-in for lif: SPIKE is driven through 50 kOhm from a pulse train every 10 ms from 5 ms, so each
* edge is an exponential of about 0.1 us, coupled to the membrane through 1 pF
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vdrive drive VSS pulse(0 1.2 5m 10n 10n 5u 10m)
Rdrive drive SPIKE 50k
Cload SPIKE VSS 1p
Cmem IIN VSS 10p
Cfb IIN SPIKE 1p
Rrest IIN VREST 100G
.ends lif
