ptat2: rest level of wider bias stacks
.param iref=2n
Vd5 d5 0 0.5
Vd10 d10 0 1.0
Ia 0 ba {iref}
xsa0 ba ba sa1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa1 sa1 ba sa2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa2 sa2 ba sa3 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa3 sa3 ba sa4 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa4 sa4 ba sa5 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa5 sa5 ba sa6 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa6 sa6 ba sa7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa7 sa7 ba sa8 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa8 sa8 ba sa9 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa9 sa9 ba sa10 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa10 sa10 ba sa11 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa11 sa11 ba sa12 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa12 sa12 ba sa13 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa13 sa13 ba sa14 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa14 sa14 ba sa15 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa15 sa15 ba 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmaa d5 ba raa 0 sg13_lv_nmos w=10u l=0.13u ng=4
Isaa raa 0 {iref}
xmab d10 ba rab 0 sg13_lv_nmos w=10u l=0.13u ng=4
Isab rab 0 {iref}
Ib 0 bb {iref}
xsb0 bb bb sb1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb1 sb1 bb sb2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb2 sb2 bb sb3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb3 sb3 bb sb4 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb4 sb4 bb sb5 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb5 sb5 bb sb6 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb6 sb6 bb sb7 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb7 sb7 bb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmba d5 bb rba 0 sg13_lv_nmos w=10u l=0.13u ng=2
Isba rba 0 {iref}
xmbb d10 bb rbb 0 sg13_lv_nmos w=10u l=0.13u ng=2
Isbb rbb 0 {iref}
Ic 0 bc {iref}
xsc0 bc bc sc1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsc1 sc1 bc sc2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsc2 sc2 bc sc3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsc3 sc3 bc 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xmca d5 bc rca 0 sg13_lv_nmos w=10u l=0.13u ng=4
Isca rca 0 {iref}
xmcb d10 bc rcb 0 sg13_lv_nmos w=10u l=0.13u ng=4
Iscb rcb 0 {iref}
Id 0 bd {iref}
xsd0 bd bd sd1 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd1 sd1 bd sd2 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd2 sd2 bd sd3 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd3 sd3 bd sd4 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd4 sd4 bd sd5 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd5 sd5 bd sd6 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd6 sd6 bd sd7 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd7 sd7 bd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmda d5 bd rda 0 sg13_lv_nmos w=10u l=0.13u ng=8
Isda rda 0 {iref}
xmdb d10 bd rdb 0 sg13_lv_nmos w=10u l=0.13u ng=8
Isdb rdb 0 {iref}
.control
op
let rest_a = v(raa)*1000
let dibl_a = (v(rab) - v(raa))*1000
print rest_a dibl_a
let rest_b = v(rba)*1000
let dibl_b = (v(rbb) - v(rba))*1000
print rest_b dibl_b
let rest_c = v(rca)*1000
let dibl_c = (v(rcb) - v(rca))*1000
print rest_c dibl_c
let rest_d = v(rda)*1000
let dibl_d = (v(rdb) - v(rda))*1000
print rest_d dibl_d
.endc
.end
