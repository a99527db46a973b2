edge patterns of the whole circuit but the sequencer, for the model's transition charge
* still plays 0011 and against plays 01 at code 0, level plays 0111 at +96
* units of code and level_low its complement 1000 at -96; each run starts
* with the delay line already holding its stream, flip-flop k from
* start(k mod 4), and din is a pulse of din_width periods every din_period,
* first rising din_delay periods in, inverted where invert=1

.include cells/ventap.spice
.include build/stim/edge_ic.inc

.param period=3.90625n edge=50p maxstep=300p
.param start0=1 start1=1 start2=0 start3=0
.param din_delay=2 din_width=2 din_period=4 invert=0
.csparam maxstep={maxstep}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
vdin din_src 0 pulse({vdd*invert} {vdd*(1-invert)} {din_delay*period-edge/2} {edge} {edge} {din_width*period-edge} {din_period*period})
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

* replica load, 300 uA into one side, for the differential load resistance
xrload vdd 0 0 rl_p rl_n ventap_load
itest rl_p 0 300u

.control
set num_threads=1
save v(clk) v(rl_p) v(rl_n) v(outp) v(outn) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
set wr_singlescale
set wr_vecnames

* still
tran 10p 25.78125n 0 $&maxstep
wrdata edge_still.txt v(clk) v(rl_p) v(rl_n) v(outp) v(outn) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
destroy all

* against
alterparam start0=1
alterparam start1=0
alterparam start2=1
alterparam start3=0
alterparam din_delay=1
alterparam din_width=1
alterparam din_period=2
reset
tran 10p 17.96875n 0 $&maxstep
wrdata edge_against.txt v(clk) v(rl_p) v(rl_n) v(outp) v(outn) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
destroy all

* level
alterparam start0=1
alterparam start1=1
alterparam start2=1
alterparam start3=0
alterparam din_delay=1
alterparam din_width=3
alterparam din_period=4
reset
tran 10p 25.78125n 0 $&maxstep
wrdata edge_level.txt v(clk) v(rl_p) v(rl_n) v(outp) v(outn) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
destroy all

* level_low
alterparam start0=0
alterparam start1=0
alterparam start2=0
alterparam start3=1
alterparam din_delay=1
alterparam din_width=3
alterparam din_period=4
alterparam invert=1
reset
tran 10p 25.78125n 0 $&maxstep
wrdata edge_level_low.txt v(clk) v(rl_p) v(rl_n) v(outp) v(outn) v(xdut.xdac.sp3) v(xdut.xdac.sn3) v(xdut.xdac.sp4) v(xdut.xdac.sn4) v(xdut.xdac.sp5) v(xdut.xdac.sn5) v(xdut.xdac.sp6) v(xdut.xdac.sn6) v(xdut.xdac.sp7) v(xdut.xdac.sn7) v(xdut.xdac.sp8) v(xdut.xdac.sn8) v(xdut.xdac.sp9) v(xdut.xdac.sn9) v(xdut.xdac.sp10) v(xdut.xdac.sn10) v(xdut.xdac.sp11) v(xdut.xdac.sn11) v(xdut.xdac.sp12) v(xdut.xdac.sn12) v(xdut.xdac.sp13) v(xdut.xdac.sn13) v(xdut.xdac.sp14) v(xdut.xdac.sn14) v(xdut.xdac.sp15) v(xdut.xdac.sn15) v(xdut.xdac.sp16) v(xdut.xdac.sn16) v(xdut.xdac.sp17) v(xdut.xdac.sn17) v(xdut.xdac.sp18) v(xdut.xdac.sn18) v(xdut.xdac.sp19) v(xdut.xdac.sn19) v(xdut.xdac.sp20) v(xdut.xdac.sn20)
destroy all
.endc
.end
