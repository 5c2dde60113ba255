bench_step: VBLEAK response to VREST steps of +20 mV and -20 mV
.include ../leak_bias_core.spice
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 1u 1.2)
Vrest vrest 0 pwl(0 0.2 1m 0.2 1.001m 0.22 3m 0.22 3.001m 0.18 5m 0.18)
X1 vdd 0 vrest vbleak vrfr vadp leak_bias_core

* TEST DEVICE
Vt t 0 0.5
XT t vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1

.control
save vbleak vrest x1.x x1.z vt#branch
* Start from 0 V and settle for 1 ms, because .op can land on the dead state
tran 0.2u 5m 0 1u uic
let dv=v(vbleak)-v(vrest)
meas tran vb0 FIND v(vbleak) AT=0.99m
meas tran vbup FIND v(vbleak) AT=2.99m
meas tran vbdn FIND v(vbleak) AT=4.99m
meas tran vbmax MAX v(vbleak) FROM=1m TO=3m
meas tran vbmin MIN v(vbleak) FROM=3m TO=5m
let up=vbup-vb0
let bandup=abs(vbup-vb0)*0.02
let errup=abs(v(vbleak)-vbup)
let errdn=abs(v(vbleak)-vbdn)
meas tran tup WHEN errup=0.0004 CROSS=LAST FROM=1m TO=3m
meas tran tdn WHEN errdn=0.0004 CROSS=LAST FROM=3m TO=5m
let overup=(vbmax-vbup)*1e3
let underdn=(vbdn-vbmin)*1e3
let d1=(vbup-vb0)*1e3
let d2=(vbdn-vbup)*1e3
let t1=(tup-1m)*1e6
let t2=(tdn-3m)*1e6
echo "step vb0 $&vb0 dup_mv $&d1 ddn_mv $&d2 settle_up_us $&t1 settle_dn_us $&t2 overshoot_up_mv $&overup undershoot_dn_mv $&underdn"
.endc
.end
