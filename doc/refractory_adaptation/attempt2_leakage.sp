attempt 2: adaptation discharge candidates and the chargers' n-well leakage against the node voltage
* Each device stands alone with its node forced by a source, at the node voltages 0.1 V to 0.9 V.
* Currents are printed in pA as what leaves the node (discharge) or enters it (charger leakage).
Vdd vdd 0 {vdd}
Vnode node 0 0.5
Vzero zero 0 0
* ADAPTATION DISCHARGE CANDIDATES
* The committed adp_leak: PMOS from the node to VSS, gate on VADP at 0 V, body on VDD.
Vp1 node p1 0
xp1 zero zero p1 vdd sg13_lv_pmos w=0.15u l=1u ng=1
* The same PMOS at minimum length and at L 10 um.
Vp013 node p013 0
xp013 zero zero p013 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Vp10 node p10 0
xp10 zero zero p10 vdd sg13_lv_pmos w=0.15u l=10u ng=1
* A minimum-length NMOS to VSS at Vgs 0 (DR-18).
Vn013 node n013 0
xn013 n013 zero zero zero sg13_lv_nmos w=0.15u l=0.13u ng=1
* CHARGERS AT REST
* rfr_charge (L 0.5 um) and adp_pump (L 10 um): source on SPIKE at 0 V, gate on fire_n at VDD,
* drain on the node, body on VDD. The current that enters the node is the n-well junction's leakage
* less the channel's off current towards SPIKE.
Vc05 node c05 0
xc05 c05 vdd zero vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
Vc10 node c10 0
xc10 c10 vdd zero vdd sg13_lv_pmos w=0.15u l=10u ng=1
.control
foreach level 0.1 0.3 0.5 0.7 0.9
  alter vnode dc = $level
  op
  let mv = $level*1000
  echo "node_mv = $&mv"
  let pmos_l1_pa = i(vp1)*1e12
  let pmos_l013_pa = i(vp013)*1e12
  let pmos_l10_pa = i(vp10)*1e12
  let nmos_l013_pa = i(vn013)*1e12
  let charger_l05_in_pa = -i(vc05)*1e12
  let pump_l10_in_pa = -i(vc10)*1e12
  print pmos_l1_pa pmos_l013_pa pmos_l10_pa nmos_l013_pa charger_l05_in_pa pump_l10_in_pa
end
.endc
.end
