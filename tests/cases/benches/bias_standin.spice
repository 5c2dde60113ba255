* stand-in for leak_bias in the bench tests: VREST 0.2 V, VBLEAK 0.27 V and VRFR 0.2 V held by
* sources, and 10 nA from VDD to VSS through a resistor as the cell's supply
.subckt leak_bias VDD VSS VREST VBLEAK VRFR
Vrest VREST VSS 0.2
Vbleak VBLEAK VSS 0.27
Vrfr VRFR VSS 0.2
Rsupply VDD VSS 120Meg
.ends leak_bias
