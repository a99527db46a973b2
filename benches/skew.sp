tap skew at the switch gates: delay line, drivers and their array loads
* every tap toggles on every clock edge (the delay line starts from 1010...
* and din carries on the alternation), so each tap with units switches both
* ways; the switch-gate crossings of every edge are read by the post script

.include cells/ventap.spice
.include build/stim/skew_ic.inc

.param period=3.90625n edge=50p

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100

* bit n, sampled at the edge of (n + 1/2) periods, is n mod 2
vdin din_src 0 pulse(0 {vdd} {period-edge/2} {edge} {edge} {period-edge} {2*period})
rdin din_src din 100

* sequencer held in its ready state
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100
iref 0 iref 10u

xdut vdd 0 clk din pd sleep mute boost iref outp outn ventap_core

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(clk) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
* the gate crossings need a fine step: at tt a 5 ps limit gives the skew of
* a 2 ps one to 0.01 ps, while the error control's own steps of about 55 ps
* moved it by 0.15 ps and the mean delay by 8 ps
* the first edge after the static start is left out, the next two are read
* and the fourth closes the period of the third
tran 10p 14n 0 5p
rusage time
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(clk) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
.endc
.end
