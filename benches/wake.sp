wake-up of the whole circuit with the sequencer in d_cosim
* powers up with pd high and the gate line at 0 V, and is released with
* all-ones input after a lead-in without clock, in which the line comes up
* from 0 V with pd high; the final value is the output's last period, at
* least 200 ns after it enters the band

.include cells/ventap.spice
.include build/stim/wake_ic.inc

.param period=3.90625n edge=50p
* the clock starts three periods before release; eight gave the same figures
* to the last printed digit at tt, at about 6 s of CPU a period
* the lead-in is 2 us because at ff_hot the line still rose 74 uV in the
* last 200 ns of a 1.5 us one, settling with about 160 ns
.param clock_start=2u release={clock_start + 3*period}
.csparam release={release}
.csparam clock_start={clock_start}
.csparam stop={release + 0.7u}
.csparam vdd_half={vdd/2}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {clock_start+period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} {release-edge/2} {vdd} {release+edge/2} 0)
rpd pd_src pd 100
rdin vdd din 100
iref 0 iref 10u

* wake_cycles pins, static, through 100 ohm
.param wake_cycles=96
vwc0 wc0_src 0 {vdd*(floor(wake_cycles/1) - 2*floor(wake_cycles/2))}
rwc0 wc0_src wc0 100
vwc1 wc1_src 0 {vdd*(floor(wake_cycles/2) - 2*floor(wake_cycles/4))}
rwc1 wc1_src wc1 100
vwc2 wc2_src 0 {vdd*(floor(wake_cycles/4) - 2*floor(wake_cycles/8))}
rwc2 wc2_src wc2 100
vwc3 wc3_src 0 {vdd*(floor(wake_cycles/8) - 2*floor(wake_cycles/16))}
rwc3 wc3_src wc3 100
vwc4 wc4_src 0 {vdd*(floor(wake_cycles/16) - 2*floor(wake_cycles/32))}
rwc4 wc4_src wc4 100
vwc5 wc5_src 0 {vdd*(floor(wake_cycles/32) - 2*floor(wake_cycles/64))}
rwc5 wc5_src wc5 100
vwc6 wc6_src 0 {vdd*(floor(wake_cycles/64) - 2*floor(wake_cycles/128))}
rwc6 wc6_src wc6 100
vwc7 wc7_src 0 {vdd*(floor(wake_cycles/128) - 2*floor(wake_cycles/256))}
rwc7 wc7_src wc7 100

* sequencer: bridges at vdd/2 and vdd with 1 ps delays
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)
.model seq_cosim d_cosim(simulation="$ROOT/build/ventap_seq_cosim.so" delay=1p)
aseqin [clk pd wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0] [dclk dpd dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] seq_in
aseq [dclk dpd dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] [dboost dsleep dmute dready] seq_cosim
aseqout [dboost dsleep dmute dready] [boost sleep mute ready] seq_out

xdut vdd 0 clk din pd sleep mute boost iref outp outn ventap_core

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u


.control
save v(outp) v(outn) v(xdut.xdac.vb) v(pd) v(sleep) v(mute) v(ready)
* XSPICE lowers the time-step tolerance trtol from 7 to 1 for any A device,
* which the event-driven bridges and d_cosim do not need. At 14, as in the
* stream bench, the run takes 15% fewer time points than at 7 and gives the
* same wake figures to 0.2 ns (tt and ss_cold)
set xtrtol=14
* the step limit serves the unclocked lead-in; while the clock runs the step
* is set by the error control and the clock's breakpoints, well below it.
* 40 ns instead of 4 ns cut the lead-in from 416 to 84 time points, and the
* line at its end moved by 2 uV (tt)
tran 20p $&stop 0 40n
meas tran release_at when v(pd)=$&vdd_half fall=1
meas tran drivers_at when v(sleep)=$&vdd_half fall=1
meas tran unmute_at when v(mute)=$&vdd_half fall=1
meas tran ready_at when v(ready)=$&vdd_half rise=1
echo "release $&release_at" > wake_final.txt
echo "drivers $&drivers_at" >> wake_final.txt
echo "unmute $&unmute_at" >> wake_final.txt
echo "ready $&ready_at" >> wake_final.txt
echo "clock_start $&clock_start" >> wake_final.txt
let out = v(outp) - v(outn)
let line = v(xdut.xdac.vb)
set wr_singlescale
set wr_vecnames
wrdata wake.txt out line
.endc
.end
