devices: gate voltage at nanoamps and current at full gate drive
Vg g 0 0
Va da 0 0.2
Vb db 0 0.2
Vc dc 0 0.2
Vd dd 0 0.2
Ve de 0 0.2
Vf df 0 0.2
xa da g 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xb db g 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
xc dc g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xd dd g 0 0 sg13_lv_nmos w=0.15u l=5u ng=1
xe de g 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xf df g 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
.control
dc vg 0 1.2 2m
foreach dev a b c d e f
  let i$dev = -i(v$dev)
  meas dc g1_$dev find v(g) when i$dev=1n
  meas dc g3_$dev find v(g) when i$dev=3n
  meas dc g10_$dev find v(g) when i$dev=10n
  meas dc i1v_$dev find i$dev at=1.0
  meas dc i0_$dev find i$dev at=0
end
.endc
.end
