* stand-in with Cmem doubled: four plates on IIN
.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE
X0 IIN__1 VSS cap_cmim l=57.68u w=57.68u
X1 VSS IIN__2 cap_cmim l=57.68u w=57.68u
X3 IIN__1 VSS cap_cmim l=57.68u w=57.68u
X4 IIN__2 VSS cap_cmim l=57.68u w=57.68u
X2 IIN SPIKE cap_cmim l=25.77u w=25.77u
C0 IIN VSS 12.3f
R0 IIN IIN__1 1.2
R1 IIN IIN__2 1.4
.ends lif
