* stand-in extracted netlist of cmim_plate_cmem: two plates of 57.7 um
.subckt cmim_plate_cmem TOP BOT
X0 TOP__1 BOT cap_cmim l=57.7u w=57.7u
X1 TOP__2 BOT cap_cmim l=57.7u w=57.7u
Cw0 TOP__1 BOT 1.2e-15
.ends
