* stand-in for lif: the refractory node held at 150 mV and the adaptation node at 210 mV, with
* VREST at 200 mV
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
Vrefractory refractory VSS 0.15
Vadaptation adaptation VSS 0.21
Rmembrane IIN VREST 1G
.ends lif
