mirror_sizing: NMOS mirror sizes at 300 pA reference current

.param finger=0.25u length=2u
.param vdd=1.2

* SUPPLY
Vdd vdd 0 {vdd}

* MIRROR
Iref vdd iref 300p
XMREF iref iref 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
XMOUT1 out iref 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
Vout out 0 0.6
XMOUT1_low out_low iref 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
Vout_low out_low 0 0.15

* MIRROR WITH OUTPUT AT REFERENCE VOLTAGE
* A unity VCVS holds the output drain at the reference gate. This copy must read zero error, which checks that only drain voltage separates the two devices.
Iref_matched vdd iref_matched 300p
XMREF_matched iref_matched iref_matched 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
XMOUT1_matched out_matched iref_matched 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
Efollow follow 0 iref_matched 0 1
Vsense follow out_matched 0

* OFF DEVICES
* Same drain voltages as the two outputs above.
Voff drain_off 0 0.6
XMOFF drain_off 0 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
Voff_low drain_off_low 0 0.15
XMOFF_low drain_off_low 0 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2

.control
set noaskquit
set numdgt=5
set fingers = ( 0.15u 0.25u 0.5u 1u )
set lengths = ( 0.13u 0.25u 0.5u 1u 2u 4u 8u 10u )
echo "finger length error_pct vgs_mv out_pa low_pa matched_error_pct off_pa drain_gain"

foreach fingerw $fingers
  foreach len $lengths
    alterparam finger = $fingerw
    alterparam length = $len
    reset
    op

    * An NMOS drain draws current out of its holding source, so that branch reads negative.
    let out_pa = -i(vout)*1e12
    let error_pct = abs(out_pa/300 - 1)*100
    let vgs_mv = v(iref)*1000
    let low_pa = -i(vout_low)*1e12
    let matched_error_pct = abs(i(vsense)*1e12/300 - 1)*100
    let off_pa = -i(voff)*1e12
    let drain_gain = i(voff)/i(voff_low)
    echo "ROW $fingerw $len $&error_pct $&vgs_mv $&out_pa $&low_pa $&matched_error_pct $&off_pa $&drain_gain"
    destroy all
  end
end
.endc

.end
