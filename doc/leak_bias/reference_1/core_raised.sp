core_raised: Oguey-type PMOS core, lifted NMOS diode, NMOS sources on a PMOS diode
Vdd vdd 0 1.2
Vsu su 0 pwl(0 0 1u 0 2u 1.2)
Vpav1 vdd pasv1 0
Xpav1 vpv1 vpv1 pasv1 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv1 dbv1 vpv1 sv1 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv1_0 rv1_0 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv1_1 rv1_1 grv1 rv1_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv1_2 sv1 grv1 rv1_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv1_0 dv1_0 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv1_1 grv1 grv1 dv1_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv1 nsv1 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav1 vpv1 gv1 nsv1 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv1 dbv1 gv1 nsv1 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv1 grv1 gv1 nsv1 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv1 gv1 gv1 dbv1 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv1 gv1 gv1 nsv1 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv1 vpv1 su gv1 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav2 vdd pasv2 0
Xpav2 vpv2 vpv2 pasv2 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv2 dbv2 vpv2 sv2 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv2_0 rv2_0 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv2_1 rv2_1 grv2 rv2_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv2_2 rv2_2 grv2 rv2_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv2_3 sv2 grv2 rv2_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv2_0 dv2_0 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv2_1 grv2 grv2 dv2_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv2 nsv2 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav2 vpv2 gv2 nsv2 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv2 dbv2 gv2 nsv2 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv2 grv2 gv2 nsv2 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv2 gv2 gv2 dbv2 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv2 gv2 gv2 nsv2 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv2 vpv2 su gv2 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav3 vdd pasv3 0
Xpav3 vpv3 vpv3 pasv3 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv3 dbv3 vpv3 sv3 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv3_0 rv3_0 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv3_1 sv3 grv3 rv3_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv3_0 grv3 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv3 nsv3 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav3 vpv3 gv3 nsv3 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv3 dbv3 gv3 nsv3 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv3 grv3 gv3 nsv3 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv3 gv3 gv3 dbv3 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv3 gv3 gv3 nsv3 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv3 vpv3 su gv3 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav4 vdd pasv4 0
Xpav4 vpv4 vpv4 pasv4 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv4 dbv4 vpv4 sv4 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv4_0 rv4_0 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv4_1 rv4_1 grv4 rv4_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv4_2 sv4 grv4 rv4_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv4_0 dv4_0 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv4_1 grv4 grv4 dv4_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv4 nsv4 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav4 vpv4 gv4 nsv4 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv4 dbv4 gv4 nsv4 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv4 grv4 gv4 nsv4 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv4 gv4 gv4 dbv4 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv4 gv4 gv4 nsv4 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv4 vpv4 su gv4 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav5 vdd pasv5 0
Xpav5 vpv5 vpv5 pasv5 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv5 dbv5 vpv5 sv5 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv5_0 rv5_0 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_1 rv5_1 grv5 rv5_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_2 rv5_2 grv5 rv5_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_3 sv5 grv5 rv5_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv5_0 dv5_0 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv5_1 grv5 grv5 dv5_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv5 nsv5 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav5 vpv5 gv5 nsv5 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv5 dbv5 gv5 nsv5 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv5 grv5 gv5 nsv5 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv5 gv5 gv5 dbv5 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv5 gv5 gv5 nsv5 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv5 vpv5 su gv5 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav6 vdd pasv6 0
Xpav6 vpv6 vpv6 pasv6 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv6 dbv6 vpv6 sv6 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv6_0 rv6_0 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv6_1 sv6 grv6 rv6_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv6_0 grv6 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnsrcv6 nsv6 0 0 vdd sg13_lv_pmos w=2u l=2u ng=1
Xnav6 vpv6 gv6 nsv6 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv6 dbv6 gv6 nsv6 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv6 grv6 gv6 nsv6 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xshv6 gv6 gv6 dbv6 vdd sg13_lv_pmos w=0.5u l=2u ng=1
Xnsv6 gv6 gv6 nsv6 0 sg13_lv_nmos w=0.15u l=2u ng=1
Xsuv6 vpv6 su gv6 vdd sg13_lv_pmos w=0.15u l=1u ng=1
.control
tran 20n 40u
let q=i(vpav1)*1e9
let z=q[length(q)-1]
let y=v(dbv1)[length(q)-1]
let x=v(gv1)[length(q)-1]
let w=v(nsv1)[length(q)-1]
echo "K 4 n 3 m 2 i_na $&z db $&y g $&x ns $&w"
let q=i(vpav2)*1e9
let z=q[length(q)-1]
let y=v(dbv2)[length(q)-1]
let x=v(gv2)[length(q)-1]
let w=v(nsv2)[length(q)-1]
echo "K 4 n 4 m 2 i_na $&z db $&y g $&x ns $&w"
let q=i(vpav3)*1e9
let z=q[length(q)-1]
let y=v(dbv3)[length(q)-1]
let x=v(gv3)[length(q)-1]
let w=v(nsv3)[length(q)-1]
echo "K 4 n 2 m 1 i_na $&z db $&y g $&x ns $&w"
let q=i(vpav4)*1e9
let z=q[length(q)-1]
let y=v(dbv4)[length(q)-1]
let x=v(gv4)[length(q)-1]
let w=v(nsv4)[length(q)-1]
echo "K 8 n 3 m 2 i_na $&z db $&y g $&x ns $&w"
let q=i(vpav5)*1e9
let z=q[length(q)-1]
let y=v(dbv5)[length(q)-1]
let x=v(gv5)[length(q)-1]
let w=v(nsv5)[length(q)-1]
echo "K 8 n 4 m 2 i_na $&z db $&y g $&x ns $&w"
let q=i(vpav6)*1e9
let z=q[length(q)-1]
let y=v(dbv6)[length(q)-1]
let x=v(gv6)[length(q)-1]
let w=v(nsv6)[length(q)-1]
echo "K 8 n 2 m 1 i_na $&z db $&y g $&x ns $&w"
.endc
.end
