* stand-in extracted netlist without plates
.subckt cmim_plate_cmem TOP BOT
Cw0 TOP BOT 1.2e-15
.ends
