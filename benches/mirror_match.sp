mirror_match: the four mirrors at 300 pA reference current

* SUPPLY
Vdd vdd 0 {vdd}

* NMOS MIRRORS
* Outputs sit at mid-rail, far above the 4 kT/q that saturates a subthreshold device.
Inb vdd iref_nb 300p
Vnb out_nb 0 0.6
xnb iref_nb out_nb 0 0 mirror_n_bias

Inr vdd iref_nr 300p
Vnr2 out_nr2 0 0.6
Vnr4 out_nr4 0 0.6
xnr iref_nr out_nr2 out_nr4 0 0 mirror_n_ratio

* PMOS MIRRORS
* Source and n-well tie on VDD, outputs held at VDD-0.6 V.
Ipb iref_pb 0 300p
Vpb out_pb 0 {vdd-0.6}
xpb iref_pb out_pb vdd vdd mirror_p_bias

Ipr iref_pr 0 300p
Vpr2 out_pr2 0 {vdd-0.6}
Vpr4 out_pr4 0 {vdd-0.6}
xpr iref_pr out_pr2 out_pr4 vdd vdd mirror_p_ratio

.control
op

* OUTPUT CURRENTS
* An NMOS output draws current out of its holding source, so that branch reads negative.
let n_bias_out_pa = -i(vnb)*1e12
let n_ratio2_out_pa = -i(vnr2)*1e12
let n_ratio4_out_pa = -i(vnr4)*1e12
let p_bias_out_pa = i(vpb)*1e12
let p_ratio2_out_pa = i(vpr2)*1e12
let p_ratio4_out_pa = i(vpr4)*1e12

* ERRORS AGAINST RATIO
let n_bias_error_pct = abs(n_bias_out_pa/300 - 1)*100
let n_ratio2_error_pct = abs(n_ratio2_out_pa/600 - 1)*100
let n_ratio4_error_pct = abs(n_ratio4_out_pa/1200 - 1)*100
let p_bias_error_pct = abs(p_bias_out_pa/300 - 1)*100
let p_ratio2_error_pct = abs(p_ratio2_out_pa/600 - 1)*100
let p_ratio4_error_pct = abs(p_ratio4_out_pa/1200 - 1)*100

* REFERENCE GATE-SOURCE VOLTAGES
* PMOS is printed as source over gate, so every mirror reads positive when its reference is on.
let n_bias_vgs_mv = v(iref_nb)*1000
let n_ratio_vgs_mv = v(iref_nr)*1000
let p_bias_vsg_mv = (v(vdd) - v(iref_pb))*1000
let p_ratio_vsg_mv = (v(vdd) - v(iref_pr))*1000

print n_bias_error_pct n_ratio2_error_pct n_ratio4_error_pct
print p_bias_error_pct p_ratio2_error_pct p_ratio4_error_pct
print n_bias_out_pa n_ratio2_out_pa n_ratio4_out_pa
print p_bias_out_pa p_ratio2_out_pa p_ratio4_out_pa
print n_bias_vgs_mv n_ratio_vgs_mv p_bias_vsg_mv p_ratio_vsg_mv
.endc

.end
