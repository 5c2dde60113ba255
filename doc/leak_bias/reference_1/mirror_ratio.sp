mirror_ratio: output at Vds 0.8 V (NMOS) or Vsd 0.8 V (PMOS) over a diode fed 2 nA, W 0.15 um
Vdd vdd 0 1.2
.param ib=2n
Id0p13 vdd d0p13 {ib}
Xd0p13 d0p13 d0p13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vo0p13 o0p13 0 0.8
Xo0p13 o0p13 d0p13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Ip0p13 p0p13 0 {ib}
Xp0p13 p0p13 p0p13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Vq0p13 q0p13 0 0.4
Xq0p13 q0p13 p0p13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Id0p2 vdd d0p2 {ib}
Xd0p2 d0p2 d0p2 0 0 sg13_lv_nmos w=0.15u l=0.2u ng=1
Vo0p2 o0p2 0 0.8
Xo0p2 o0p2 d0p2 0 0 sg13_lv_nmos w=0.15u l=0.2u ng=1
Ip0p2 p0p2 0 {ib}
Xp0p2 p0p2 p0p2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
Vq0p2 q0p2 0 0.4
Xq0p2 q0p2 p0p2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
Id0p3 vdd d0p3 {ib}
Xd0p3 d0p3 d0p3 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
Vo0p3 o0p3 0 0.8
Xo0p3 o0p3 d0p3 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
Ip0p3 p0p3 0 {ib}
Xp0p3 p0p3 p0p3 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Vq0p3 q0p3 0 0.4
Xq0p3 q0p3 p0p3 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Id0p5 vdd d0p5 {ib}
Xd0p5 d0p5 d0p5 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
Vo0p5 o0p5 0 0.8
Xo0p5 o0p5 d0p5 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
Ip0p5 p0p5 0 {ib}
Xp0p5 p0p5 p0p5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
Vq0p5 q0p5 0 0.4
Xq0p5 q0p5 p0p5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
Id1 vdd d1 {ib}
Xd1 d1 d1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Vo1 o1 0 0.8
Xo1 o1 d1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Ip1 p1 0 {ib}
Xp1 p1 p1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vq1 q1 0 0.4
Xq1 q1 p1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Id2 vdd d2 {ib}
Xd2 d2 d2 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
Vo2 o2 0 0.8
Xo2 o2 d2 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
Ip2 p2 0 {ib}
Xp2 p2 p2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
Vq2 q2 0 0.4
Xq2 q2 p2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
.control
op
let rn=-i(vo0p13)/2n
let rp=i(vq0p13)/2n
let vp=1.2-v(p0p13)
echo "L 0.13 nvgs $&v(d0p13) nratio $&rn pvsg $&vp pratio $&rp"
let rn=-i(vo0p2)/2n
let rp=i(vq0p2)/2n
let vp=1.2-v(p0p2)
echo "L 0.2 nvgs $&v(d0p2) nratio $&rn pvsg $&vp pratio $&rp"
let rn=-i(vo0p3)/2n
let rp=i(vq0p3)/2n
let vp=1.2-v(p0p3)
echo "L 0.3 nvgs $&v(d0p3) nratio $&rn pvsg $&vp pratio $&rp"
let rn=-i(vo0p5)/2n
let rp=i(vq0p5)/2n
let vp=1.2-v(p0p5)
echo "L 0.5 nvgs $&v(d0p5) nratio $&rn pvsg $&vp pratio $&rp"
let rn=-i(vo1)/2n
let rp=i(vq1)/2n
let vp=1.2-v(p1)
echo "L 1 nvgs $&v(d1) nratio $&rn pvsg $&vp pratio $&rp"
let rn=-i(vo2)/2n
let rp=i(vq2)/2n
let vp=1.2-v(p2)
echo "L 2 nvgs $&v(d2) nratio $&rn pvsg $&vp pratio $&rp"
.endc
.end
