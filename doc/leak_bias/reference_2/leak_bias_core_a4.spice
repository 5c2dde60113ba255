* leak_bias_core: self-biased nA reference and the VBLEAK, VRFR and VADP outputs
* The core current I is set by the PMOS pair ratio (XPB over XPA, 4), the ratio of the triode stack to its
* gate stack (2 to 6 devices of W 0.15 um L 10 um) and the PMOS specific current.
* Every PMOS at L 2 um uses 0.3 um fingers, the width of one XPA finger, so that a copy of W w carries
* I*w/7.2u: replica feed wrep (I/24), follower sink feed wsf (3I/24), sense wsense (2I/24).
* VRFR and VADP are fed by stacks of six W 0.3 um L 10 um PMOS, about I/700.

.subckt leak_bias_core VDD VSS VREST VBLEAK VRFR VADP wrep=0.3u wsf=0.9u wsense=0.6u

* PMOS MIRROR AND CURRENT-SETTING PAIR
XPA vp vp VDD VDD sg13_lv_pmos w=7.2u l=2u ng=24
XPB d2 vp s VDD sg13_lv_pmos w=28.8u l=2u ng=96

* TRIODE DEVICE AND ITS GATE STACK
XPR1 r1 gr VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR2 s gr r1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG1 q1 gr VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG2 q2 gr q1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG3 q3 gr q2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG4 q4 gr q3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG5 q5 gr q4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG6 gr gr q5 VDD sg13_lv_pmos w=0.15u l=10u ng=1

* CASCODED NMOS MIRROR
* Both mirror devices and the gate-stack feed see the same drain voltage, because L 0.13 um NMOS
* change their current by 1.6 to 1.9 times between a diode and 0.8 V.
XNB gv gv VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNB2 d2 d2 gv VSS sg13_lv_nmos w=1u l=1u ng=1
XNA a1 gv VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNA2 vp d2 a1 VSS sg13_lv_nmos w=1u l=1u ng=1
XNC c1 gv VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNC2 gr d2 c1 VSS sg13_lv_nmos w=1u l=1u ng=1

* START-UP
* The kick device runs from vp, so once h reaches VDD its gate sits above its source.
XPS d2 h vp VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPH h vp VDD VDD sg13_lv_pmos w={wsense} l=2u ng={wsense/0.3u}
XNH h VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCH h VSS cap_cmim w=5u l=5u

* VBLEAK LOOP
XPX x vp VDD VDD sg13_lv_pmos w={wrep} l=2u ng=1
XNK x y z VSS sg13_lv_nmos w=0.5u l=2u ng=1
XNR z VBLEAK VREST VSS sg13_lv_nmos w=0.5u l=2u ng=1
XNF VDD x y VSS sg13_lv_nmos w=0.5u l=2u ng=1
XPT VBLEAK VBLEAK y VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPF sd vp VDD VDD sg13_lv_pmos w={wsf} l=2u ng={wsf/0.3u}
XND sd sd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS VBLEAK sd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* DISCHARGE BIAS COPIES
XPRF1 rf1 vp VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF2 rf2 vp rf1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF3 rf3 vp rf2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF4 rf4 vp rf3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF5 rf5 vp rf4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF6 VRFR vp rf5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XNRF VRFR VRFR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPAD1 ad1 vp VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD2 ad2 vp ad1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD3 ad3 vp ad2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD4 ad4 vp ad3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD5 ad5 vp ad4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD6 VADP vp ad5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XNAD VADP VADP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends leak_bias_core
