supply: the reference of attempt 3 and the rail of attempt 4 together, against the budget of ten neurons
* The deck runs in run/supply/CORNER/.
.include ../../../../reference_3/leak_bias_core.spice
Vdd vdd 0 1.2
Vdd_rail vdd_rail 0 1.2
Xreference vdd 0 vrest vbleak vrfr vadp leak_bias_core

* RAIL
* Its two 2 nA feeds stand in for copies of the reference and are drawn from the rail's own supply.
Ib ib 0 2n
Iref iref_feed iref 2n
Vref_feed iref_feed 0 1.2
xrail vdd_rail 0 vrest ib iref vrest_rail

.control
op
let reference_na = -i(vdd)*1e9
let rail_na = (-i(vdd_rail) - i(vref_feed))*1e9
let sum_na = reference_na + rail_na
print reference_na rail_na sum_na
.endc
.end
