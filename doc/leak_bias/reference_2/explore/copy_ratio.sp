copy_ratio: PMOS copies of the core current against the core
.include ../leak_bias_core.spice
Vdd vdd 0 1.2
Vrest vrest 0 0.2
X1 vdd 0 vrest vbleak vrfr vadp leak_bias_core

* TEST DEVICE AND DISCHARGE-DEVICE LEAKAGE
Vt t 0 0.5
Vts ts 0 0.2
XT t vbleak ts 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vo o 0 0.6
XO o 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

Vc1 c1 0 0.3
XC1 c1 x1.vp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
Vc2 c2 0 0.3
XC2a c2a x1.vp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
XC2b c2b x1.vp c2a vdd sg13_lv_pmos w=0.3u l=10u ng=1
XC2c c2c x1.vp c2b vdd sg13_lv_pmos w=0.3u l=10u ng=1
XC2d c2d x1.vp c2c vdd sg13_lv_pmos w=0.3u l=10u ng=1
XC2e c2e x1.vp c2d vdd sg13_lv_pmos w=0.3u l=10u ng=1
XC2f c2 x1.vp c2e vdd sg13_lv_pmos w=0.3u l=10u ng=1
Vc3 c3 0 0.3
XC3a c3a x1.vp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XC3b c3b x1.vp c3a vdd sg13_lv_pmos w=0.3u l=2u ng=1
XC3c c3c x1.vp c3b vdd sg13_lv_pmos w=0.3u l=2u ng=1
XC3d c3d x1.vp c3c vdd sg13_lv_pmos w=0.3u l=2u ng=1
XC3e c3 x1.vp c3d vdd sg13_lv_pmos w=0.3u l=2u ng=1
Vc4 c4 0 0.3
XC4a c4a x1.vp vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4b c4b x1.vp c4a vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4c c4c x1.vp c4b vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4d c4d x1.vp c4c vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4e c4e x1.vp c4d vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4f c4f x1.vp c4e vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4g c4g x1.vp c4f vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4h c4h x1.vp c4g vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4i c4i x1.vp c4h vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4j c4j x1.vp c4i vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4k c4k x1.vp c4j vdd sg13_lv_pmos w=0.3u l=5u ng=1
XC4l c4 x1.vp c4k vdd sg13_lv_pmos w=0.3u l=5u ng=1
.control
op
let core=@n.x1.xpa.nsg13_lv_pmos[ids]
let r1=core/i(vc1)
let r2=core/i(vc2)
let r3=core/i(vc3)
let r4=core/i(vc4)
let test=-i(vt)*1e12
let rep=@n.x1.xnr.nsg13_lv_nmos[ids]*1e12
let supply=-i(vdd)*1e9
let c=core*1e9
echo "ratio core_na $&c single_0p3_l2 $&r1 stack6_l10 $&r2 stack5_l2 $&r3 stack12_l5 $&r4 rep_pa $&rep test_pa $&test supply $&supply"
.endc
.end
