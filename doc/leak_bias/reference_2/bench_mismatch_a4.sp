bench_mismatch_a4: leak_bias_core settled from a 1 us VDD ramp, one mismatch seed
.include ../leak_bias_core_a4.spice
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 1u 1.2)
Vrest vrest 0 0.2
X1 vdd 0 vrest vbleak vrfr vadp leak_bias_core

* TEST DEVICE
Vt t 0 0.5
Vts ts 0 0.2
XT t vbleak ts 0 sg13_lv_nmos w=0.5u l=2u ng=1

.control
save vbleak @n.x1.xpa.nsg13_lv_pmos[ids] @n.x1.xnrf.nsg13_lv_nmos[ids] @n.x1.xnad.nsg13_lv_nmos[ids] vt#branch vdd#branch
* Transient start, because .op can land on the dead state
tran 0.5u 400u 0 5u uic
let n=length(vbleak)-1
let core=@n.x1.xpa.nsg13_lv_pmos[ids][n]*1e9
let rfr=@n.x1.xnrf.nsg13_lv_nmos[ids][n]*1e12
let adp=@n.x1.xnad.nsg13_lv_nmos[ids][n]*1e12
let test=-i(vt)[n]*1e12
let vb=v(vbleak)[n]*1e3
let supply=-i(vdd)[n]*1e9
echo "mc core_na $&core test_pa $&test vbleak_mv $&vb rfr_pa $&rfr adp_pa $&adp supply_na $&supply"
.endc
.end
