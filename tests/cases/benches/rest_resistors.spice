* stand-in for lif: 1.2 nA from VDD to VSS and 1 nA from VDD into VREST, through resistors
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Rsupply VDD VSS 1G
Rrest VDD VREST 1G
Rmembrane IIN VREST 1G
Rspike SPIKE VSS 1G
Rrefractory refractory VSS 1G
Radaptation adaptation VSS 1G
.ends lif
