startup_10ms: leak_bias from all nodes at 0 V, VDD ramp of 10ms
* The outputs settle when the test currents and VREST stay within 5% of their values at the end of
* the run, which the report compares with the operating point of dc.sp.
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 10m {vdd})
X1 vdd 0 vrest vbleak vrfr leak_bias
Vleak_drain leak_drain 0 0.5
Xleak leak_drain vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vrfr_drain rfr_drain 0 0.5
Xrfr rfr_drain vrfr 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
save vdd vrest vbleak vrfr vleak_drain#branch vrfr_drain#branch @n.x1.xps.nsg13_lv_pmos[ids] @n.x1.xna2.nsg13_lv_nmos[ids]
tran 5u 30m 0 20u uic
let n = length(time) - 1
let leak = -i(vleak_drain)
let rfr = -i(vrfr_drain)
let rest = v(vrest)
let leak_err = abs(leak/leak[n] - 1)
let rfr_err = abs(rfr/rfr[n] - 1)
let rest_err = abs(rest/rest[n] - 1)
meas tran t_leak when leak_err=0.05 cross=last
meas tran t_rfr when rfr_err=0.05 cross=last
meas tran t_rest when rest_err=0.05 cross=last
let settle_us = max(vecmax(t_leak), max(vecmax(t_rfr), vecmax(t_rest)))*1e6
let leak_end_pa = leak[n]*1e12
let rfr_end_na = rfr[n]*1e9
let vrest_end_mv = rest[n]*1e3
let core = @n.x1.xna2.nsg13_lv_nmos[ids] + @n.x1.xps.nsg13_lv_pmos[ids]
let kick_end_pa = @n.x1.xps.nsg13_lv_pmos[ids][n]*1e12
let kick_share_pct = 100*@n.x1.xps.nsg13_lv_pmos[ids][n]/core[n]
print settle_us leak_end_pa rfr_end_na vrest_end_mv kick_end_pa kick_share_pct
.endc
.end
