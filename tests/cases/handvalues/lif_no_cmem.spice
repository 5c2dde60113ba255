* stand-in with no plate from IIN to VSS
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
X2 IIN SPIKE cap_cmim l=25.77u w=25.77u
C0 IIN VSS 12.3f
R0 IIN IIN__1 1.2
R1 IIN IIN__2 1.4
.ends lif
