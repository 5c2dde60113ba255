vbleak_loop_follower: replica loop with a short NMOS follower, ideal currents
Vdd vdd 0 1.2
Vrest vrest 0 0.2
.param isf=2n lf=0.13u wf=0.15u
Ix vdd x 300p
Xrep x vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xf vdd x vbleak 0 sg13_lv_nmos w={wf} l={lf} ng=1
Isf vbleak 0 {isf}
Vt t 0 0.5
Xt t vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
.control
foreach s 1n 3n 10n
alterparam isf=$s
reset
op
let it=-i(vt)*1e12
echo "isf $s x $&v(x) vbleak $&v(vbleak) itest_pa $&it"
end
.endc
.end
