diode_char: diode voltages at 0.3 nA to 10 nA and off currents at Vds 0.6 V
Vdd vdd 0 1.2
.param ib=1n
I1 vdd n1 {ib}
X1 n1 n1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
I2 vdd n2 {ib}
X2 n2 n2 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
I3 vdd n3 {ib}
X3 n3 n3 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
I4 vdd n4 {ib}
X4 n4 n4 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
I5 vdd n5 {ib}
X5 n5 n5 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
I6 vdd n6 {ib}
X6 n6 n6 0 0 sg13_lv_nmos w=2u l=2u ng=1
I11 p1 0 {ib}
XY1 p1 p1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
I12 p2 0 {ib}
XY2 p2 p2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
I13 p3 0 {ib}
XY3 p3 p3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
I14 p4 0 {ib}
XY4 p4 p4 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
I15 p5 0 {ib}
XY5 p5 p5 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
I16 p6 0 {ib}
XY6 p6 p6 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* off currents Vds 0.6
Vo1 o1 0 0.6
XZ1 o1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vo2 o2 0 0.6
XZ2 o2 0 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Vo3 o3 0 0.6
XZ3 o3 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Vo4 o4 0 0.6
XZ4 o4 vdd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
.control
foreach ib 300p 1n 3n 10n
alterparam ib=$ib
reset
op
echo "ib $ib N: $&v(n1) $&v(n2) $&v(n3) $&v(n4) $&v(n5) $&v(n6)"
let q1=1.2-v(p1)
let q2=1.2-v(p2)
let q3=1.2-v(p3)
let q4=1.2-v(p4)
let q5=1.2-v(p5)
let q6=1.2-v(p6)
echo "ib $ib P: $&q1 $&q2 $&q3 $&q4 $&q5 $&q6"
end
let a=-i(vo1)*1e12
let b=-i(vo2)*1e12
let c=i(vo3)*1e12
let d=i(vo4)*1e12
echo "off_pA n013 $&a n10 $&b p013 $&c p10 $&d"
.endc
.end
