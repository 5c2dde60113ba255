vbleak_loop_shift: replica loop with a long NMOS follower and a PMOS diode shift, ideal currents
Vdd vdd 0 1.2
Vrest vrest 0 0.2
.param isf=1n
Ix vdd x 300p
Xrep x vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xf vdd x y 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xp y vbleak vbleak vdd sg13_lv_pmos w=1u l=2u ng=1
Isf vbleak 0 {isf}
Ix2 vdd x2 300p
Xrep2 x2 vb2 vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xf2 vdd x2 y2 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xp2 y2 vb2 vb2 y2 sg13_lv_pmos w=1u l=2u ng=1
Isf2 vb2 0 {isf}
Vt t 0 0.5
Xt t vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vt2 t2 0 0.5
Xt2 t2 vb2 vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
.control
foreach s 300p 1n 3n
alterparam isf=$s
reset
op
let it=-i(vt)*1e12
let it2=-i(vt2)*1e12
echo "isf $s x $&v(x) vbleak $&v(vbleak) itest_pa $&it  | own well: x $&v(x2) vb $&v(vb2) itest $&it2"
end
.endc
.end
