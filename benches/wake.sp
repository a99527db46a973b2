wake-up of the whole circuit with the sequencer in d_cosim
* powers up with pd high and the gate line at 0 V, and is released with
* all-ones input after a lead-in without clock, in which the line comes up
* from 0 V with pd high; the final value is the output's last period, at
* least 200 ns after it enters the band

.include cells/ventap.spice
.include build/stim/wake_ic.inc

.param period=3.90625n edge=50p
.param clock_start=1.5u release={clock_start + 8*period}
.csparam release={release}
.csparam stop={release + 1u}
.csparam vdd_half={vdd/2}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {clock_start+period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} {release-edge/2} {vdd} {release+edge/2} 0)
rpd pd_src pd 100
rdin vdd din 100
iref 0 iref 10u

* wake_cycles = 128
rwc7 vdd wc7 100
rwc 0 wc 100

* sequencer: bridges at vdd/2 and vdd with 1 ps delays
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)
.model seq_cosim d_cosim(simulation="$ROOT/build/ventap_seq_cosim.so" delay=1p)
aseqin [clk pd wc7 wc wc wc wc wc wc wc] [dclk dpd dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] seq_in
aseq [dclk dpd dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] [dboost dmute dready] seq_cosim
aseqout [dboost dmute dready] [boost mute ready] seq_out

xdut vdd 0 clk din pd mute boost iref outp outn ventap_core

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u


.control
save v(outp) v(outn) v(xdut.xdac.vb) v(pd) v(mute)
* XSPICE lowers the time-step tolerance trtol from 7 to 1 for any A device;
* the bridges and d_cosim are event-driven and need no tighter step, so the
* analog part keeps the same step control as every other bench
set xtrtol=7
* the step limit of 1 ns serves the unclocked lead-in; while the clock runs
* the step is set by the error control, well below it
tran 20p $&stop 0 1n
meas tran release_at when v(pd)=$&vdd_half fall=1
meas tran unmute_at when v(mute)=$&vdd_half fall=1
let unmute_ns = 1e9*(unmute_at - release_at)
echo "unmute_ns = $&unmute_ns"
echo "release $&release_at" > wake_final.txt
let out = v(outp) - v(outn)
let line = v(xdut.xdac.vb)
set wr_singlescale
set wr_vecnames
wrdata wake.txt out line
.endc
.end
