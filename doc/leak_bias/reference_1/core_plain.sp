core_plain: Oguey-type PMOS core, NMOS mirror with a plain diode
Vdd vdd 0 1.2
Vsu su 0 pwl(0 0 1u 0 2u 1.2)
Vpav1 vdd pasv1 0
Xpav1 vpv1 vpv1 pasv1 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv1 dbv1 vpv1 sv1 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv1_0 rv1_0 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv1_1 sv1 grv1 rv1_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv1_0 grv1 grv1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav1 vpv1 dbv1 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv1 dbv1 dbv1 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv1 grv1 dbv1 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv1 vpv1 su dbv1 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav2 vdd pasv2 0
Xpav2 vpv2 vpv2 pasv2 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv2 dbv2 vpv2 sv2 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv2_0 rv2_0 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv2_1 sv2 grv2 rv2_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv2_0 dv2_0 grv2 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv2_1 grv2 grv2 dv2_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav2 vpv2 dbv2 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv2 dbv2 dbv2 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv2 grv2 dbv2 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv2 vpv2 su dbv2 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav3 vdd pasv3 0
Xpav3 vpv3 vpv3 pasv3 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv3 dbv3 vpv3 sv3 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv3_0 rv3_0 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv3_1 rv3_1 grv3 rv3_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv3_2 sv3 grv3 rv3_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv3_0 grv3 grv3 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav3 vpv3 dbv3 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv3 dbv3 dbv3 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv3 grv3 dbv3 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv3 vpv3 su dbv3 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav4 vdd pasv4 0
Xpav4 vpv4 vpv4 pasv4 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv4 dbv4 vpv4 sv4 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv4_0 rv4_0 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv4_1 rv4_1 grv4 rv4_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv4_2 sv4 grv4 rv4_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv4_0 dv4_0 grv4 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv4_1 grv4 grv4 dv4_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav4 vpv4 dbv4 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv4 dbv4 dbv4 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv4 grv4 dbv4 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv4 vpv4 su dbv4 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav5 vdd pasv5 0
Xpav5 vpv5 vpv5 pasv5 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv5 dbv5 vpv5 sv5 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv5_0 rv5_0 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_1 rv5_1 grv5 rv5_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_2 rv5_2 grv5 rv5_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv5_3 sv5 grv5 rv5_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv5_0 grv5 grv5 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav5 vpv5 dbv5 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv5 dbv5 dbv5 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv5 grv5 dbv5 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv5 vpv5 su dbv5 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav6 vdd pasv6 0
Xpav6 vpv6 vpv6 pasv6 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv6 dbv6 vpv6 sv6 vdd sg13_lv_pmos w=24u l=2u ng=3
Xprv6_0 rv6_0 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv6_1 rv6_1 grv6 rv6_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv6_2 rv6_2 grv6 rv6_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv6_3 sv6 grv6 rv6_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv6_0 dv6_0 grv6 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv6_1 grv6 grv6 dv6_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav6 vpv6 dbv6 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv6 dbv6 dbv6 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv6 grv6 dbv6 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv6 vpv6 su dbv6 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav7 vdd pasv7 0
Xpav7 vpv7 vpv7 pasv7 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv7 dbv7 vpv7 sv7 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv7_0 rv7_0 grv7 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv7_1 sv7 grv7 rv7_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv7_0 grv7 grv7 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav7 vpv7 dbv7 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv7 dbv7 dbv7 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv7 grv7 dbv7 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv7 vpv7 su dbv7 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav8 vdd pasv8 0
Xpav8 vpv8 vpv8 pasv8 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv8 dbv8 vpv8 sv8 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv8_0 rv8_0 grv8 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv8_1 sv8 grv8 rv8_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv8_0 dv8_0 grv8 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv8_1 grv8 grv8 dv8_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav8 vpv8 dbv8 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv8 dbv8 dbv8 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv8 grv8 dbv8 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv8 vpv8 su dbv8 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav9 vdd pasv9 0
Xpav9 vpv9 vpv9 pasv9 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv9 dbv9 vpv9 sv9 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv9_0 rv9_0 grv9 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv9_1 rv9_1 grv9 rv9_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv9_2 sv9 grv9 rv9_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv9_0 grv9 grv9 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav9 vpv9 dbv9 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv9 dbv9 dbv9 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv9 grv9 dbv9 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv9 vpv9 su dbv9 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav10 vdd pasv10 0
Xpav10 vpv10 vpv10 pasv10 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv10 dbv10 vpv10 sv10 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv10_0 rv10_0 grv10 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv10_1 rv10_1 grv10 rv10_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv10_2 sv10 grv10 rv10_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv10_0 dv10_0 grv10 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv10_1 grv10 grv10 dv10_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav10 vpv10 dbv10 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv10 dbv10 dbv10 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv10 grv10 dbv10 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv10 vpv10 su dbv10 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav11 vdd pasv11 0
Xpav11 vpv11 vpv11 pasv11 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv11 dbv11 vpv11 sv11 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv11_0 rv11_0 grv11 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv11_1 rv11_1 grv11 rv11_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv11_2 rv11_2 grv11 rv11_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv11_3 sv11 grv11 rv11_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv11_0 grv11 grv11 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav11 vpv11 dbv11 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv11 dbv11 dbv11 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv11 grv11 dbv11 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv11 vpv11 su dbv11 vdd sg13_lv_pmos w=0.15u l=1u ng=1
Vpav12 vdd pasv12 0
Xpav12 vpv12 vpv12 pasv12 vdd sg13_lv_pmos w=6u l=2u ng=1
Xpbv12 dbv12 vpv12 sv12 vdd sg13_lv_pmos w=48u l=2u ng=6
Xprv12_0 rv12_0 grv12 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv12_1 rv12_1 grv12 rv12_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv12_2 rv12_2 grv12 rv12_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xprv12_3 sv12 grv12 rv12_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv12_0 dv12_0 grv12 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xpdv12_1 grv12 grv12 dv12_0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xnav12 vpv12 dbv12 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xnbv12 dbv12 dbv12 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xncv12 grv12 dbv12 0 0 sg13_lv_nmos w=0.5u l=2u ng=1
Xsuv12 vpv12 su dbv12 vdd sg13_lv_pmos w=0.15u l=1u ng=1
.control
tran 20n 40u
let q=i(vpav1)*1e9
let z=q[length(q)-1]
echo "K 4 n 2 m 1 i_na $&z"
let q=i(vpav2)*1e9
let z=q[length(q)-1]
echo "K 4 n 2 m 2 i_na $&z"
let q=i(vpav3)*1e9
let z=q[length(q)-1]
echo "K 4 n 3 m 1 i_na $&z"
let q=i(vpav4)*1e9
let z=q[length(q)-1]
echo "K 4 n 3 m 2 i_na $&z"
let q=i(vpav5)*1e9
let z=q[length(q)-1]
echo "K 4 n 4 m 1 i_na $&z"
let q=i(vpav6)*1e9
let z=q[length(q)-1]
echo "K 4 n 4 m 2 i_na $&z"
let q=i(vpav7)*1e9
let z=q[length(q)-1]
echo "K 8 n 2 m 1 i_na $&z"
let q=i(vpav8)*1e9
let z=q[length(q)-1]
echo "K 8 n 2 m 2 i_na $&z"
let q=i(vpav9)*1e9
let z=q[length(q)-1]
echo "K 8 n 3 m 1 i_na $&z"
let q=i(vpav10)*1e9
let z=q[length(q)-1]
echo "K 8 n 3 m 2 i_na $&z"
let q=i(vpav11)*1e9
let z=q[length(q)-1]
echo "K 8 n 4 m 1 i_na $&z"
let q=i(vpav12)*1e9
let z=q[length(q)-1]
echo "K 8 n 4 m 2 i_na $&z"
.endc
.end
