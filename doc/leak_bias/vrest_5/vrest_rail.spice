* vrest_rail: flipped voltage follower for the neuron's VREST rail
* written by gen_rail.py --bias-count=5 --bias-width=0.15u --m1-width=5u --m1-fingers=2 --cascode=True --cascode-width=2u --clamp-width=1.5u --clamp-length=1u --sink-count=1 --sink-width=1u --shift-count=4 --cap-rest=14.0 --cap-bias=6.0 --cap-hold=8.0

.subckt vrest_rail VDD VSS VREST IB IREF

* CURRENT INPUTS
* The reference pulls IB out of the PMOS diode and sources IREF into the bias stack.
Xib_diode IB IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
Xib_out top IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* BIAS STACK
* A run of minimum-length devices sets VB. Against the wide M1 their current density gives
* VREST of about VT*ln(K), and the short channel keeps the halo threshold that longer devices
* lose at ff.
Xcascode_diode IREF IREF vb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbias1 vb vb bias_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbias2 bias_1 vb bias_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbias3 bias_2 vb bias_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbias4 bias_3 vb bias_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbias5 bias_4 vb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* FOLLOWER CORE
* The cascode holds M1's drain, whose DIBL otherwise lifts VREST as the sink's gate rises.
Xm1 m1_drain vb VREST VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xcascode top IREF m1_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xm2_1 VREST gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* A PMOS from VREST to VSS with its gate on VSS sinks a reset's charge before the loop moves.
Xclamp VSS VSS VREST VDD sg13_lv_pmos w=1.5u l=1u ng=1

* LEVEL SHIFT
* At ff and 85 C the sink's gate rests near 0.1 V, under VREST, so M1's drain is lifted from it
* by a follower stack. Its pull-down is a copy of the bias stack.
Xshift1 VDD top shift_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift2 shift_1 top shift_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift3 shift_2 top shift_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift4 shift_3 top gate VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull1 gate vb pull_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull2 pull_1 vb pull_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull3 pull_2 vb pull_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull4 pull_3 vb pull_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull5 pull_4 vb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* DECOUPLING
* M1's gate capacitance couples every jump of VREST into the nanoamp bias nodes, so they are held.
Xc_vb vb VSS cap_cmim w=6.0u l=6.0u
Xc_iref IREF VSS cap_cmim w=6.0u l=6.0u
Xc_rest VREST VSS cap_cmim w=14.0u l=14.0u
* The loop's dominant pole: without it the rail oscillates under a load of microamps.
Xc_hold top VSS cap_cmim w=8.0u l=8.0u
.ends vrest_rail
