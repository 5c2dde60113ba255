* stand-in extracted netlist of cmim_plate_cmem with one plate 0.2 um narrower (0.17% less MIM)
.subckt cmim_plate_cmem TOP BOT
X0 TOP BOT cap_cmim l=57.7u w=57.5u
X1 TOP BOT cap_cmim l=57.7u w=57.7u
.ends
