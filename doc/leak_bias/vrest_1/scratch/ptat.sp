ptat: rest level from a weak diode and a strong source device
.param iref=2n
* Weak diode in series stack, strong device as source follower into a sink of iref
.subckt probe vb rest d
.ends
Vd5 d5 0 0.5
Vd10 d10 0 1.0
* 1: single short diode, strong short device 10 fingers of 10 um
I1 0 b1 {iref}
xm3_1 b1 b1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm1_1a d5 b1 r1a 0 sg13_lv_nmos w=10u l=0.13u ng=10
xm1_1b d10 b1 r1b 0 sg13_lv_nmos w=10u l=0.13u ng=10
Is1a r1a 0 {iref}
Is1b r1b 0 {iref}
* 2: stack of four short diodes, strong short device 4 fingers
I2 0 b2 {iref}
xm3_2a b2 b2 s2a 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm3_2b s2a b2 s2b 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm3_2c s2b b2 s2c 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm3_2d s2c b2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm1_2a d5 b2 r2a 0 sg13_lv_nmos w=10u l=0.13u ng=4
xm1_2b d10 b2 r2b 0 sg13_lv_nmos w=10u l=0.13u ng=4
Is2a r2a 0 {iref}
Is2b r2b 0 {iref}
* 3: long diode, long strong device
I3 0 b3 {iref}
xm3_3 b3 b3 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
xm1_3a d5 b3 r3a 0 sg13_lv_nmos w=10u l=2u ng=4
xm1_3b d10 b3 r3b 0 sg13_lv_nmos w=10u l=2u ng=4
Is3a r3a 0 {iref}
Is3b r3b 0 {iref}
* 4: two stacked short diodes against a short device of 1 um and 0.5 um length devices
I4 0 b4 {iref}
xm3_4a b4 b4 s4a 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
xm3_4b s4a b4 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
xm1_4a d5 b4 r4a 0 sg13_lv_nmos w=10u l=0.5u ng=4
xm1_4b d10 b4 r4b 0 sg13_lv_nmos w=10u l=0.5u ng=4
Is4a r4a 0 {iref}
Is4b r4b 0 {iref}
.control
op
let k = 1
foreach n 1 2 3 4
  let rest_$n = v(r{$n}a)*1000
  let dibl_$n = (v(r{$n}b) - v(r{$n}a))*1000
  let vb_$n = v(b$n)*1000
  print rest_$n dibl_$n vb_$n
end
.endc
.end
