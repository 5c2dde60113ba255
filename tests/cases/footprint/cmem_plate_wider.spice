* stand-in extracted netlist of cmim_plate_cmem with one plate 0.2 um wider (0.17% more MIM)
.subckt cmim_plate_cmem TOP BOT
X0 TOP BOT cap_cmim l=57.7u w=57.9u
X1 TOP BOT cap_cmim l=57.7u w=57.7u
.ends
