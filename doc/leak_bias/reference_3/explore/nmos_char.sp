nmos_char: NMOS diode voltage at 7 nA and drain sensitivity at that gate voltage
.param wd=1 ld=1
Id 0 g 7n
XD g g 0 0 sg13_lv_nmos w={wd*1u} l={ld*1u} ng=1
Vs s 0 0.1
XS s g 0 0 sg13_lv_nmos w={wd*1u} l={ld*1u} ng=1
Vh h 0 0.4
XH h g 0 0 sg13_lv_nmos w={wd*1u} l={ld*1u} ng=1
.control
alterparam wd=0.15
alterparam ld=0.13
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 0.15 L 0.13 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=2
alterparam ld=0.13
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 2 L 0.13 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=10
alterparam ld=0.13
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 10 L 0.13 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=0.15
alterparam ld=0.3
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 0.15 L 0.3 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=1
alterparam ld=0.3
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 1 L 0.3 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=4
alterparam ld=0.3
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 4 L 0.3 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=0.15
alterparam ld=1
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 0.15 L 1 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=1
alterparam ld=1
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 1 L 1 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=4
alterparam ld=1
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 4 L 1 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=0.5
alterparam ld=2
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 0.5 L 2 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
alterparam wd=0.15
alterparam ld=10
reset
op
let lo=-i(vs)/7n
let hi=-i(vh)/7n
echo "size W 0.15 L 10 diode_v $&v(g) at_0p1 $&lo at_0p4 $&hi"
.endc
.end
