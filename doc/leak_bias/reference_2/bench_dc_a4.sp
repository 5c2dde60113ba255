bench_dc_a4: leak_bias_core operating point, test device on VBLEAK
.include ../leak_bias_core_a4.spice
Vdd vdd 0 1.2
Vrest vrest 0 0.2
X1 vdd 0 vrest vbleak vrfr vadp leak_bias_core

* TEST DEVICE AND DISCHARGE-DEVICE LEAKAGE
Vt t 0 0.5
Vts ts 0 0.2
XT t vbleak ts 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vo o 0 0.6
XO o 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
op
let core=@n.x1.xpa.nsg13_lv_pmos[ids]*1e9
let kick=@n.x1.xps.nsg13_lv_pmos[ids]*1e12
let sense=@n.x1.xph.nsg13_lv_pmos[ids]*1e12
let sink=@n.x1.xns.nsg13_lv_nmos[ids]*1e9
let rep=@n.x1.xnr.nsg13_lv_nmos[ids]*1e12
let rfr=@n.x1.xnrf.nsg13_lv_nmos[ids]*1e12
let adp=@n.x1.xnad.nsg13_lv_nmos[ids]*1e12
let test=-i(vt)*1e12
let supply=-i(vdd)*1e9
let rest=i(vrest)*1e9
let off=-i(vo)*1e12
echo "core_na $&core test_pa $&test vbleak_mv $&v(vbleak) rep_pa $&rep rfr_pa $&rfr adp_pa $&adp off_pa $&off supply_na $&supply"
echo "nodes kick_pa $&kick sense_pa $&sense sink_na $&sink vrest_na $&rest x $&v(x1.x) y $&v(x1.y) z $&v(x1.z) h $&v(x1.h) vp $&v(x1.vp) gv $&v(x1.gv) vrfr $&v(vrfr)"
.endc
.end
