* stand-in for lif: SPIKE is a pulse train every 10 ms from 5 ms; VDD feeds 1 nA to VSS through 1.2 GOhm
* and 1 nA into VREST through 1 GOhm, and the input current flows to VSS through 1 GOhm
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vspike SPIKE VSS pulse(0 1.2 5m 1.6u 1.6u 1u 10m)
Cmem IIN VSS 10p
Rmem IIN VSS 1G
Rsupply VDD VSS 1.2G
Rreturn VDD VREST 1G
.ends lif
