* Ideal rail for the numerics check
.subckt vrest_rail VDD VSS VREST IB IREF
Vrest_ideal VREST VSS 0.19
Rib IB VDD 1G
Riref IREF VSS 1G
.ends vrest_rail
