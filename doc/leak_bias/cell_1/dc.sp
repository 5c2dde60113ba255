dc: leak_bias operating point, with test copies of the neuron's leak and refractory discharge
Vdd vdd 0 {vdd}
X1 vdd 0 vrest vbleak vrfr leak_bias

* TEST DEVICES
* The leak's copy: W 0.5 um, L 2 um, source on VREST, drain at 0.5 V. The discharge's copy:
* W 0.15 um, L 0.13 um, source on VSS, drain at 0.5 V, the hold node's mid-swing.
Vleak_drain leak_drain 0 0.5
Xleak leak_drain vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vrfr_drain rfr_drain 0 0.5
Xrfr rfr_drain vrfr 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
op
let vrest_mv = v(vrest)*1000
let vbleak_mv = v(vbleak)*1000
let vrfr_mv = v(vrfr)*1000
let leak_pa = -i(vleak_drain)*1e12
let rfr_na = -i(vrfr_drain)*1e9
let replica_drain_mv = v(x1.zr)*1000
let supply_na = -i(vdd)*1e9
* The core's current, for the hand values: the leak's feed is a 24th of it, VRFR's three 48ths.
let core_na = (@n.x1.xna2.nsg13_lv_nmos[ids] + @n.x1.xps.nsg13_lv_pmos[ids])*1e9
let leak_hand_pa = core_na*1000/24
let rfr_hand_na = core_na*3/48
print vrest_mv vbleak_mv vrfr_mv leak_pa rfr_na replica_drain_mv supply_na core_na leak_hand_pa rfr_hand_na
.endc
.end
