* stand-in extracted netlist with an unreadable plate size
.subckt cmim_plate_cmem TOP BOT
X0 TOP BOT cap_cmim l=57.7u w=fifty
.ends
