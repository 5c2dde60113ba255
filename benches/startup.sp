startup: the bias cell from every node at 0 V, with VDD ramps of 1 us and 10 ms (design review DR-10)

* The cell alone with its test devices: the leak's copy and the refractory discharge's copy as in the
* bias bench. Two copies read the cell's own devices at its nodes, since the extracted devices have
* no fixed names: a finger of the reference's diode (one of its 24, W 0.3 um, L 2 um, gate and drain on
* vp) and the start-up device (W 0.15 um, L 10 um, from vp to d2, gate on h). Each sees its device's
* voltages through ideal followers, which draw nothing from the cell.
.option method=gear reltol=1e-4
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias vdd 0 vrest vbleak vrfr leak_bias
Vleak_drain leak_drain 0 0.5
xleak leak_drain vbleak vrest 0 sg13_lv_nmos w=0.5u l=2u ng=1
Vrfr_drain rfr_drain 0 0.5
xrfr rfr_drain vrfr 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

Evp vp_copy 0 xbias.vp 0 1
Eh h_copy 0 xbias.h 0 1
Ed2 d2_copy 0 xbias.d2 0 1
Vdiode_meter diode_drain vp_copy 0
xdiode diode_drain vp_copy vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
Vkick_meter kick_drain d2_copy 0
xkick kick_drain h_copy vp_copy vdd sg13_lv_pmos w=0.15u l=10u ng=1

.control
* DC VALUES, with the supply at its full value
op
let core_dc_na = 24*i(vdiode_meter)*1e9
print core_dc_na
* Kept as numbers, so that every vector below lives in its transient's plot.
let value = v(vdd)
set supply = $&value
let value = -i(vleak_drain)
set leak_dc = $&value
let value = -i(vrfr_drain)
set rfr_dc = $&value
let value = v(vrest)
set rest_dc = $&value

* One ramp after the other; each run starts with every node at 0 V and must end settled within 5%
* of the DC values. A run that ends early or does not settle fails. At ss_cold a 5 us step limit
* stopped the 1 us ramp's run at 11 us (time step too small at the gate stack); limits of 2 us and
* 0.5 us both ran, with settling times within 0.05% of each other. The 10 ms ramp's run takes steps of
* up to 10 us: its settling times moved by at most 0.005% against 2 us at seven corners.
foreach ramp 1u 10m
  if $ramp eq 1u
    set stop = 4e-3
    set limit = 2u
    set run = 1us
  else
    set stop = 14e-3
    set limit = 10u
    set run = 10ms
  end
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  tran 1u $stop 0 $limit uic
  let n = length(time) - 1
  let end_s = time[n]
  if end_s lt $stop*0.9999
    echo "start-up run with a $ramp ramp ended at $&end_s s"
    quit 1
  end
  let leak_err = abs(-i(vleak_drain)/$leak_dc - 1)
  let rfr_err = abs(-i(vrfr_drain)/$rfr_dc - 1)
  let rest_err = abs(v(vrest)/$rest_dc - 1)
  let err = leak_err
  let err = err + (rfr_err - err)*(rfr_err gt err)
  let err = err + (rest_err - err)*(rest_err gt err)
  if err[n] ge 0.05
    echo "the cell is not within 5% of its DC values at the end of the run with a $ramp ramp"
    quit 1
  end
  meas tran settle_s when err=0.05 cross=last
  let kick = i(vkick_meter)
  let diode = i(vdiode_meter)
  let kick_pct = 100*kick[n]/(24*diode[n])
  if $run eq 1us
    let settle = settle_s*1e6
    echo "settle_1us_us = $&settle"
    echo "kick_1us_pct = $&kick_pct"
  else
    let settle = settle_s*1e3
    echo "settle_10ms_ms = $&settle"
    echo "kick_10ms_pct = $&kick_pct"
  end
end
.endc
.end
