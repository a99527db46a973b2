output capacitance of the unit array alone, with its drawn wiring
* even taps steer to outp and odd taps to outn, 96 units a side; each output
* is driven in turn while the other is held, and the capacitance is read
* from the imaginary part of the driving source's current at 1 MHz

.include cells/ventap_bias.spice

.param out_dc={vdd - 0.25}

vdd vdd 0 {vdd}
iref 0 iref 10u
* awake and unmuted, with the kick replica held off the line
xbias vdd 0 iref 0 0 0 0 vb ventap_bias

vhigh high 0 {vdd}
voutp outp 0 dc {out_dc} ac 1
voutn outn 0 dc {out_dc} ac 0

xarray 0 vb
+ 0 0 0 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 0 0
+ 0 0 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 0 0 0
+ outp outn ventap_array

.control
op
let vb_mv = 1e3*v(vb)
echo "vb_mv = $&vb_mv"
ac lin 1 1meg 1meg
set first = $curplot
let cp = -imag(i(voutp))/(2*pi*1e6)
alter voutp acmag=0
alter voutn acmag=1
ac lin 1 1meg 1meg
let cn = -imag(i(voutn))/(2*pi*1e6)
let cp = {$first}.cp
* the larger of the two without an if, so that a missing side voids the figure
let worst = (cp + cn + abs(cp - cn))/2
let outp_ff = 1e15*cp
let outn_ff = 1e15*cn
let output_ff = 1e15*worst
let imbalance_pct = 100*abs(cp - cn)/worst
echo "outp_ff = $&outp_ff"
echo "outn_ff = $&outn_ff"
echo "output_ff = $&output_ff"
echo "output_imbalance_pct = $&imbalance_pct"
.endc
.end
