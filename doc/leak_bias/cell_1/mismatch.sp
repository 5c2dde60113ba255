mismatch: leak_bias settled from a 1 us VDD ramp, one mismatch seed
.option method=gear reltol=1e-4 seed=SEED
Vdd vdd 0 pwl(0 0 1u {vdd})
X1 vdd 0 vrest vbleak vrfr leak_bias
Vleak_drain leak_drain 0 0.5
Xleak leak_drain vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vrfr_drain rfr_drain 0 0.5
Xrfr rfr_drain vrfr 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
* A start from 0 V rather than an operating point, which may land on the core's dead state.
save vrest vbleak vrfr vleak_drain#branch vrfr_drain#branch vdd#branch
tran 0.5u 1m 0 5u uic
let n = length(time) - 1
let leak_pa = -i(vleak_drain)[n]*1e12
let rfr_na = -i(vrfr_drain)[n]*1e9
let vrest_mv = v(vrest)[n]*1e3
let vbleak_mv = v(vbleak)[n]*1e3
let supply_na = -i(vdd)[n]*1e9
print leak_pa rfr_na vrest_mv vbleak_mv supply_na
.endc
.end
