mirror_off_current: mirror reference devices at zero gate drive

* SUPPLY
Vdd vdd 0 {vdd}

* NMOS REFERENCES
* Gate on source, drain held at the 0.6 V that mirror_match gives its outputs.
Vnb drain_nb 0 0.6
xnb drain_nb 0 0 0 sg13_lv_nmos w=0.5u l=2u ng=2
Vnr drain_nr 0 0.6
xnr drain_nr 0 0 0 sg13_lv_nmos w=1u l=1u ng=2

* PMOS REFERENCES
Vpb drain_pb 0 {vdd-0.6}
xpb drain_pb vdd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=2
Vpr drain_pr 0 {vdd-0.6}
xpr drain_pr vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=2

* SAME DEVICES AT 0.15 V DRAIN
* 0.15 V is still above 4 kT/q at 85 C, so the ratio to the 0.6 V current is drain dependence alone.
Vnb_low drain_nb_low 0 0.15
xnb_low drain_nb_low 0 0 0 sg13_lv_nmos w=0.5u l=2u ng=2
Vnr_low drain_nr_low 0 0.15
xnr_low drain_nr_low 0 0 0 sg13_lv_nmos w=1u l=1u ng=2
Vpb_low drain_pb_low 0 {vdd-0.15}
xpb_low drain_pb_low vdd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=2
Vpr_low drain_pr_low 0 {vdd-0.15}
xpr_low drain_pr_low vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=2

.control
op

* DRAIN CURRENTS
let n_bias_off_pa = -i(vnb)*1e12
let n_ratio_off_pa = -i(vnr)*1e12
let p_bias_off_pa = i(vpb)*1e12
let p_ratio_off_pa = i(vpr)*1e12

* DRAIN DEPENDENCE
let n_bias_drain_gain = i(vnb)/i(vnb_low)
let n_ratio_drain_gain = i(vnr)/i(vnr_low)
let p_bias_drain_gain = i(vpb)/i(vpb_low)
let p_ratio_drain_gain = i(vpr)/i(vpr_low)

print n_bias_off_pa n_ratio_off_pa p_bias_off_pa p_ratio_off_pa
print n_bias_drain_gain n_ratio_drain_gain p_bias_drain_gain p_ratio_drain_gain
.endc

.end
