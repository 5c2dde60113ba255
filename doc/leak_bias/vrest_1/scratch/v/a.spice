* vrest_rail: flipped voltage follower for the neuron's VREST rail
* written by gen_rail.py --bias-count=16 --bias-width=0.5u --m1-fingers=2 --cascode-width=1u --sink-count=1 --sink-width=0.5u --shift-count=8

.subckt vrest_rail VDD VSS VREST IB IREF

* CURRENT INPUTS
* The reference pulls IB out of the PMOS diode and sources IREF into the bias stack.
Xib_diode IB IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
Xib_out top IB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* BIAS STACK
* A run of minimum-length devices sets VB. Against the wide M1 their current density gives
* VREST of about VT*ln(K), and the short channel keeps the halo threshold that longer devices
* lose at ff.
Xbias1 IREF IREF bias_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias2 bias_1 IREF bias_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias3 bias_2 IREF bias_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias4 bias_3 IREF bias_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias5 bias_4 IREF bias_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias6 bias_5 IREF bias_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias7 bias_6 IREF bias_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias8 bias_7 IREF bias_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias9 bias_8 IREF bias_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias10 bias_9 IREF bias_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias11 bias_10 IREF bias_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias12 bias_11 IREF bias_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias13 bias_12 IREF bias_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias14 bias_13 IREF bias_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias15 bias_14 IREF bias_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbias16 bias_15 IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* FOLLOWER CORE
Xm1 top IREF VREST VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xm2_1 VREST gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
Xshift8 shift_7 top gate VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpull1 gate IREF pull_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull2 pull_1 IREF pull_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull3 pull_2 IREF pull_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull4 pull_3 IREF pull_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull5 pull_4 IREF pull_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull6 pull_5 IREF pull_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull7 pull_6 IREF pull_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull8 pull_7 IREF pull_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull9 pull_8 IREF pull_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull10 pull_9 IREF pull_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull11 pull_10 IREF pull_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull12 pull_11 IREF pull_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull13 pull_12 IREF pull_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull14 pull_13 IREF pull_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull15 pull_14 IREF pull_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpull16 pull_15 IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends vrest_rail
