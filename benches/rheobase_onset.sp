rheobase onset: the DC sweep of the input with the rails held at the cell's operating point
* The cell's rails are held by sources at the values that rheobase_bias.sp printed, so that the
* sweep is the neuron's alone: with the cell in it, every point at ss_cold fell back to a transient
* operating point. The confirmations then run on the cell.
Vdd vdd 0 {vdd}
Vrest vrest 0 {vrest_v}
Vbleak vbleak 0 {vbleak_v}
Vrfr vrfr 0 {vrfr_v}
Iin 0 iin dc 0
xdut vdd 0 vrest vbleak vrfr 0 iin spike lif
.option method=gear
.control
* The sweep stops where the gain from IIN to SPIKE reaches (Cmem + Cfb)/Cfb = 11, because the kick
* through Cfb then outruns the membrane and the DC state is unstable, or where SPIKE passes a tenth
* of the supply, whichever comes first.
op
let threshold = v(vdd)/10
set threshold = $&threshold
dc iin 0 20n 5p
let gain_part = deriv(v(spike))/deriv(v(iin))/11
let spike_part = v(spike)/$threshold
let onset = gain_part + (spike_part - gain_part)*(spike_part gt gain_part)
meas dc swept_a when onset=1 rise=1
* The membrane at the onset, against which the confirmations judge how near a run came to firing.
meas dc onset_v find v(iin) when onset=1 rise=1
.endc
.end
