* ventap top level: delay line, drivers, array, bias and loads
* the sequencer is attached by the level above (ventap below, or a d_cosim bench)

.subckt ventap_dac vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ mute sleep pd boost iref outp outn

* one driver a tap of non-zero weight, units = tap weight
xdrv3 vdd vss q3 qb3 mute sleep sp3 sn3 ventap_driver units=1
xdrv4 vdd vss q4 qb4 mute sleep sp4 sn4 ventap_driver units=2
xdrv5 vdd vss q5 qb5 mute sleep sp5 sn5 ventap_driver units=4
xdrv6 vdd vss q6 qb6 mute sleep sp6 sn6 ventap_driver units=7
xdrv7 vdd vss q7 qb7 mute sleep sp7 sn7 ventap_driver units=10
xdrv8 vdd vss q8 qb8 mute sleep sp8 sn8 ventap_driver units=14
xdrv9 vdd vss q9 qb9 mute sleep sp9 sn9 ventap_driver units=17
xdrv10 vdd vss q10 qb10 mute sleep sp10 sn10 ventap_driver units=20
xdrv11 vdd vss q11 qb11 mute sleep sp11 sn11 ventap_driver units=21
xdrv12 vdd vss q12 qb12 mute sleep sp12 sn12 ventap_driver units=21
xdrv13 vdd vss q13 qb13 mute sleep sp13 sn13 ventap_driver units=20
xdrv14 vdd vss q14 qb14 mute sleep sp14 sn14 ventap_driver units=17
xdrv15 vdd vss q15 qb15 mute sleep sp15 sn15 ventap_driver units=14
xdrv16 vdd vss q16 qb16 mute sleep sp16 sn16 ventap_driver units=10
xdrv17 vdd vss q17 qb17 mute sleep sp17 sn17 ventap_driver units=7
xdrv18 vdd vss q18 qb18 mute sleep sp18 sn18 ventap_driver units=4
xdrv19 vdd vss q19 qb19 mute sleep sp19 sn19 ventap_driver units=2
xdrv20 vdd vss q20 qb20 mute sleep sp20 sn20 ventap_driver units=1

* taps 0 to 2 and 21 to 23 carry no units, so their lines are tied off
xarray vss vb
+ vss vss vss sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 vss vss vss
+ vss vss vss sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 vss vss vss
+ outp outn ventap_array

xbias vdd vss iref pd boost sleep mute vb ventap_bias
xload vdd vss pd outp outn ventap_load
.ends

.subckt ventap_core vdd vss clk din pd sleep_seq mute_seq boost_seq iref outp outn

* sequencer outputs enter through kit buffers
xbufmute mute mute_seq vdd vss sg13g2_buf_4
xbufboost boost boost_seq vdd vss sg13g2_buf_1
xbufsleep sleep sleep_seq vdd vss sg13g2_buf_8 $ power-down gates of every driver and the kick replica

* wire estimates: control nets run along the driver row
cwmute mute vss 40f
cwsleep sleep vss 40f
cwpd pd vss 20f
cwclk clk vss 20f

xdline vdd vss clk din
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ ventap_dline

xdac vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ mute sleep pd boost iref outp outn ventap_dac
.ends

.subckt ventap vdd vss clk din pd wc0 wc1 wc2 wc3 wc4 wc5 wc6 wc7 iref outp outn ready
xseq clk pd wc0 wc1 wc2 wc3 wc4 wc5 wc6 wc7 boost_seq sleep_seq mute_seq ready vdd vss ventap_seq
xcore vdd vss clk din pd sleep_seq mute_seq boost_seq iref outp outn ventap_core
.ends
