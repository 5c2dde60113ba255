bench_startup_10ms: leak_bias_core from all nodes at 0 V, VDD ramp of 10ms
.include ../leak_bias_core.spice
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 10m 1.2)
Vrest vrest 0 pwl(0 0 10m 0.2)
X1 vdd 0 vrest vbleak vrfr vadp leak_bias_core

* TEST DEVICE
Vt t 0 0.5
Vts ts 0 0.2
XT t vbleak ts 0 sg13_lv_nmos w=0.5u l=2u ng=1

.control
save vdd vbleak x1.h @n.x1.xna2.nsg13_lv_nmos[ids] @n.x1.xps.nsg13_lv_pmos[ids] vt#branch
tran 5u 30m 0 20u uic
* The settled end of the run is the reference, because .op here can land on the dead state
let core=@n.x1.xna2.nsg13_lv_nmos[ids]+@n.x1.xps.nsg13_lv_pmos[ids]
let test=-i(vt)
let n=length(core)-1
let coreend=core[n]
let testend=test[n]
let coreerr=abs(core/coreend - 1)
let testerr=abs(test/testend - 1)
meas tran tcore WHEN coreerr=0.05 CROSS=LAST
meas tran ttest WHEN testerr=0.05 CROSS=LAST
let kick=@n.x1.xps.nsg13_lv_pmos[ids][n]*1e12
let c0=coreend*1e9
let t0=testend*1e12
echo "startup core_end_na $&c0 test_end_pa $&t0 tcore $&tcore ttest $&ttest kick_end_pa $&kick"
.endc
.end
