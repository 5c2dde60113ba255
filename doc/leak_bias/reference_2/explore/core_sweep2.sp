core_sweep2: PMOS Oguey cores, triode to gate-stack ratios 1:2 to 1:4
Vdd vdd 0 1.2
* v1: K 4 wpa 6.6 n 1 m 2 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav1 vdd pav1 0
Xpav1 vpv1 vpv1 pav1 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv1 d2v1 vpv1 sv1 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v1 sv1 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v1 q0v1 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v1 grv1 grv1 q0v1 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv1 gvv1 gvv1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v1 d2v1 d2v1 gvv1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav1 a1v1 gvv1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v1 vpv1 d2v1 a1v1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv1 c1v1 gvv1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v1 grv1 d2v1 c1v1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv1 vpv1 psv1 0
Xpsv1 d2v1 hv1 psv1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev1 hv1 vpv1 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev1 hv1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v2: K 4 wpa 6.6 n 1 m 3 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav2 vdd pav2 0
Xpav2 vpv2 vpv2 pav2 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv2 d2v2 vpv2 sv2 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v2 sv2 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v2 q0v2 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v2 q1v2 grv2 q0v2 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v2 grv2 grv2 q1v2 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv2 gvv2 gvv2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v2 d2v2 d2v2 gvv2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav2 a1v2 gvv2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v2 vpv2 d2v2 a1v2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv2 c1v2 gvv2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v2 grv2 d2v2 c1v2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv2 vpv2 psv2 0
Xpsv2 d2v2 hv2 psv2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev2 hv2 vpv2 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev2 hv2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v3: K 4 wpa 6.6 n 2 m 6 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav3 vdd pav3 0
Xpav3 vpv3 vpv3 pav3 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv3 d2v3 vpv3 sv3 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v3 r0v3 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr1v3 sv3 grv3 r0v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v3 q0v3 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v3 q1v3 grv3 q0v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v3 q2v3 grv3 q1v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v3 q3v3 grv3 q2v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq4v3 q4v3 grv3 q3v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq5v3 grv3 grv3 q4v3 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv3 gvv3 gvv3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v3 d2v3 d2v3 gvv3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav3 a1v3 gvv3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v3 vpv3 d2v3 a1v3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv3 c1v3 gvv3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v3 grv3 d2v3 c1v3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv3 vpv3 psv3 0
Xpsv3 d2v3 hv3 psv3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev3 hv3 vpv3 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev3 hv3 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v4: K 4 wpa 6.6 n 2 m 5 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav4 vdd pav4 0
Xpav4 vpv4 vpv4 pav4 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv4 d2v4 vpv4 sv4 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v4 r0v4 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr1v4 sv4 grv4 r0v4 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v4 q0v4 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v4 q1v4 grv4 q0v4 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v4 q2v4 grv4 q1v4 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v4 q3v4 grv4 q2v4 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq4v4 grv4 grv4 q3v4 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv4 gvv4 gvv4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v4 d2v4 d2v4 gvv4 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav4 a1v4 gvv4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v4 vpv4 d2v4 a1v4 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv4 c1v4 gvv4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v4 grv4 d2v4 c1v4 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv4 vpv4 psv4 0
Xpsv4 d2v4 hv4 psv4 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev4 hv4 vpv4 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev4 hv4 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v5: K 3 wpa 6.6 n 2 m 6 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav5 vdd pav5 0
Xpav5 vpv5 vpv5 pav5 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv5 d2v5 vpv5 sv5 vdd sg13_lv_pmos w=19.8u l=2u ng=66
Xr0v5 r0v5 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr1v5 sv5 grv5 r0v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v5 q0v5 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v5 q1v5 grv5 q0v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v5 q2v5 grv5 q1v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v5 q3v5 grv5 q2v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq4v5 q4v5 grv5 q3v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq5v5 grv5 grv5 q4v5 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv5 gvv5 gvv5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v5 d2v5 d2v5 gvv5 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav5 a1v5 gvv5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v5 vpv5 d2v5 a1v5 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv5 c1v5 gvv5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v5 grv5 d2v5 c1v5 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv5 vpv5 psv5 0
Xpsv5 d2v5 hv5 psv5 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev5 hv5 vpv5 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev5 hv5 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v6: K 4 wpa 6.6 n 3 m 9 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav6 vdd pav6 0
Xpav6 vpv6 vpv6 pav6 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv6 d2v6 vpv6 sv6 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v6 r0v6 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr1v6 r1v6 grv6 r0v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr2v6 sv6 grv6 r1v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v6 q0v6 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v6 q1v6 grv6 q0v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v6 q2v6 grv6 q1v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v6 q3v6 grv6 q2v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq4v6 q4v6 grv6 q3v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq5v6 q5v6 grv6 q4v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq6v6 q6v6 grv6 q5v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq7v6 q7v6 grv6 q6v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq8v6 grv6 grv6 q7v6 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv6 gvv6 gvv6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v6 d2v6 d2v6 gvv6 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav6 a1v6 gvv6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v6 vpv6 d2v6 a1v6 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv6 c1v6 gvv6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v6 grv6 d2v6 c1v6 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv6 vpv6 psv6 0
Xpsv6 d2v6 hv6 psv6 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev6 hv6 vpv6 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev6 hv6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v7: K 4 wpa 6.6 n 1 m 4 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav7 vdd pav7 0
Xpav7 vpv7 vpv7 pav7 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv7 d2v7 vpv7 sv7 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v7 sv7 grv7 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v7 q0v7 grv7 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v7 q1v7 grv7 q0v7 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v7 q2v7 grv7 q1v7 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v7 grv7 grv7 q2v7 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv7 gvv7 gvv7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v7 d2v7 d2v7 gvv7 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav7 a1v7 gvv7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v7 vpv7 d2v7 a1v7 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv7 c1v7 gvv7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v7 grv7 d2v7 c1v7 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv7 vpv7 psv7 0
Xpsv7 d2v7 hv7 psv7 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev7 hv7 vpv7 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev7 hv7 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* v8: K 4 wpa 6.6 n 2 m 8 triode W 0.15 L 10.0 nmos W 0.15 L 0.13 cascode W 0.15 L 0.13
Vpav8 vdd pav8 0
Xpav8 vpv8 vpv8 pav8 vdd sg13_lv_pmos w=6.6u l=2u ng=22
Xpbv8 d2v8 vpv8 sv8 vdd sg13_lv_pmos w=26.4u l=2u ng=88
Xr0v8 r0v8 grv8 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xr1v8 sv8 grv8 r0v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq0v8 q0v8 grv8 vdd vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq1v8 q1v8 grv8 q0v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq2v8 q2v8 grv8 q1v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq3v8 q3v8 grv8 q2v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq4v8 q4v8 grv8 q3v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq5v8 q5v8 grv8 q4v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq6v8 q6v8 grv8 q5v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xq7v8 grv8 grv8 q6v8 vdd sg13_lv_pmos w=0.15u l=10.0u ng=1
Xnbv8 gvv8 gvv8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2v8 d2v8 d2v8 gvv8 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnav8 a1v8 gvv8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2v8 vpv8 d2v8 a1v8 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xncv8 c1v8 gvv8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnc2v8 grv8 d2v8 c1v8 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vpsv8 vpv8 psv8 0
Xpsv8 d2v8 hv8 psv8 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpsev8 hv8 vpv8 vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1
Xnsev8 hv8 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
.control
op
let i=i(vpav1)*1e9
let j=i(vpsv1)*1e12
echo "v1 i_na $&i kick_pa $&j vp $&v(vpv1) s $&v(sv1) gr $&v(grv1) gv $&v(gvv1) d2 $&v(d2v1) a1 $&v(a1v1) h $&v(hv1)"
let i=i(vpav2)*1e9
let j=i(vpsv2)*1e12
echo "v2 i_na $&i kick_pa $&j vp $&v(vpv2) s $&v(sv2) gr $&v(grv2) gv $&v(gvv2) d2 $&v(d2v2) a1 $&v(a1v2) h $&v(hv2)"
let i=i(vpav3)*1e9
let j=i(vpsv3)*1e12
echo "v3 i_na $&i kick_pa $&j vp $&v(vpv3) s $&v(sv3) gr $&v(grv3) gv $&v(gvv3) d2 $&v(d2v3) a1 $&v(a1v3) h $&v(hv3)"
let i=i(vpav4)*1e9
let j=i(vpsv4)*1e12
echo "v4 i_na $&i kick_pa $&j vp $&v(vpv4) s $&v(sv4) gr $&v(grv4) gv $&v(gvv4) d2 $&v(d2v4) a1 $&v(a1v4) h $&v(hv4)"
let i=i(vpav5)*1e9
let j=i(vpsv5)*1e12
echo "v5 i_na $&i kick_pa $&j vp $&v(vpv5) s $&v(sv5) gr $&v(grv5) gv $&v(gvv5) d2 $&v(d2v5) a1 $&v(a1v5) h $&v(hv5)"
let i=i(vpav6)*1e9
let j=i(vpsv6)*1e12
echo "v6 i_na $&i kick_pa $&j vp $&v(vpv6) s $&v(sv6) gr $&v(grv6) gv $&v(gvv6) d2 $&v(d2v6) a1 $&v(a1v6) h $&v(hv6)"
let i=i(vpav7)*1e9
let j=i(vpsv7)*1e12
echo "v7 i_na $&i kick_pa $&j vp $&v(vpv7) s $&v(sv7) gr $&v(grv7) gv $&v(gvv7) d2 $&v(d2v7) a1 $&v(a1v7) h $&v(hv7)"
let i=i(vpav8)*1e9
let j=i(vpsv8)*1e12
echo "v8 i_na $&i kick_pa $&j vp $&v(vpv8) s $&v(sv8) gr $&v(grv8) gv $&v(gvv8) d2 $&v(d2v8) a1 $&v(a1v8) h $&v(hv8)"
.endc
.end
