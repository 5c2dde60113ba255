* vrest_rail: flipped voltage follower for the neuron's VREST rail
* written by gen_rail.py --bias-count=16 --bias-width=0.5u --m1-width=5u --m1-fingers=2 --cascode=True --cascode-width=2u --clamp-width=1.5u --clamp-length=1u --sink-count=1 --sink-width=1u --shift-count=16 --cap-rest=14.0 --cap-bias=6.0

.subckt vrest_rail VDD VSS VREST IB IREF

* CURRENT INPUTS
* The reference pulls IB out of the PMOS diode and sources IREF into the bias stack.
Xib_diode IB IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
Xib_out top IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* BIAS STACK
* A run of minimum-length devices sets VB. Against the wide M1 their current density gives
* VREST of about VT*ln(K), and the short channel keeps the halo threshold that longer devices
* lose at ff.
Xcascode_diode IREF IREF vb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias1 vb vb bias_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias2 bias_1 vb bias_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias3 bias_2 vb bias_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias4 bias_3 vb bias_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias5 bias_4 vb bias_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias6 bias_5 vb bias_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias7 bias_6 vb bias_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias8 bias_7 vb bias_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias9 bias_8 vb bias_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias10 bias_9 vb bias_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias11 bias_10 vb bias_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias12 bias_11 vb bias_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias13 bias_12 vb bias_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias14 bias_13 vb bias_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias15 bias_14 vb bias_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias16 bias_15 vb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
Xshift4 shift_3 top shift_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift5 shift_4 top shift_5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift6 shift_5 top shift_6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift7 shift_6 top shift_7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift8 shift_7 top shift_8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift9 shift_8 top shift_9 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift10 shift_9 top shift_10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift11 shift_10 top shift_11 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift12 shift_11 top shift_12 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift13 shift_12 top shift_13 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift14 shift_13 top shift_14 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift15 shift_14 top shift_15 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xshift16 shift_15 top gate VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull1 gate vb pull_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull2 pull_1 vb pull_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull3 pull_2 vb pull_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull4 pull_3 vb pull_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull5 pull_4 vb pull_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull6 pull_5 vb pull_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull7 pull_6 vb pull_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull8 pull_7 vb pull_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull9 pull_8 vb pull_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull10 pull_9 vb pull_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull11 pull_10 vb pull_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull12 pull_11 vb pull_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull13 pull_12 vb pull_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull14 pull_13 vb pull_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull15 pull_14 vb pull_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull16 pull_15 vb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* DECOUPLING
* M1's gate capacitance couples every jump of VREST into the nanoamp bias nodes, so they are held.
Xc_vb vb VSS cap_cmim w=6.0u l=6.0u
Xc_iref IREF VSS cap_cmim w=6.0u l=6.0u
Xc_rest VREST VSS cap_cmim w=14.0u l=14.0u
.ends vrest_rail
