power-down current of the whole circuit, clock stopped
* copy a holds all ones, copy b all zeros; each has its own rail source
* the reference has its own source and is not counted

.include cells/ventap.spice
.include build/ventap_seq_gates.spice
.include build/stim/pd_nodeset.inc

vdd vdd 0 {vdd}
va vdd vdd_a 0
vb vdd vdd_b 0

* clock stopped low, pd asserted, wake_cycles = 128
rclk 0 clk 100
rpd vdd pd 100
rwc7 vdd wc7 100
rwc 0 wc 100
rdin_a vdd din_a 100
rdin_b 0 din_b 100

iref_a 0 iref_a 10u
iref_b 0 iref_b 10u

xa vdd_a 0 clk din_a pd wc wc wc wc wc wc wc wc7 iref_a outp_a outn_a ready_a ventap
xb vdd_b 0 clk din_b pd wc wc wc wc wc wc wc wc7 iref_b outp_b outn_b ready_b ventap

xcpa outp_a 0 cap_cmim w=25.8u l=25.8u
xcna outn_a 0 cap_cmim w=25.8u l=25.8u
xcpb outp_b 0 cap_cmim w=25.8u l=25.8u
xcnb outn_b 0 cap_cmim w=25.8u l=25.8u

.control
save all
* the clock is stopped, so the operating point gives the rail current. A
* static transient gave the same current to four digits but costs about 30 s
* a nanosecond here, at 26 Newton iterations a time point
op
let idd_ones_ua = 1e6*i(va)
let idd_zeros_ua = 1e6*i(vb)
let idd_ua = (idd_ones_ua + idd_zeros_ua + abs(idd_ones_ua - idd_zeros_ua))/2
echo "idd_ones_ua = $&idd_ones_ua"
echo "idd_zeros_ua = $&idd_zeros_ua"
echo "idd_ua = $&idd_ua"

* latch nodes, for the rail check in the post script
set wr_singlescale
set wr_vecnames
wrdata latches.txt v(vdd) v(xa.xcore.xdline.xff0.m) v(xa.xcore.xdline.xff0.mb) v(xa.xcore.xdline.xff0.s) v(xa.xcore.xdline.xff0.sb) v(xa.xcore.xdline.xff1.m) v(xa.xcore.xdline.xff1.mb) v(xa.xcore.xdline.xff1.s) v(xa.xcore.xdline.xff1.sb) v(xa.xcore.xdline.xff2.m) v(xa.xcore.xdline.xff2.mb) v(xa.xcore.xdline.xff2.s) v(xa.xcore.xdline.xff2.sb) v(xa.xcore.xdline.xff3.m) v(xa.xcore.xdline.xff3.mb) v(xa.xcore.xdline.xff3.s) v(xa.xcore.xdline.xff3.sb) v(xa.xcore.xdline.xff4.m) v(xa.xcore.xdline.xff4.mb) v(xa.xcore.xdline.xff4.s) v(xa.xcore.xdline.xff4.sb) v(xa.xcore.xdline.xff5.m) v(xa.xcore.xdline.xff5.mb) v(xa.xcore.xdline.xff5.s) v(xa.xcore.xdline.xff5.sb) v(xa.xcore.xdline.xff6.m) v(xa.xcore.xdline.xff6.mb) v(xa.xcore.xdline.xff6.s) v(xa.xcore.xdline.xff6.sb) v(xa.xcore.xdline.xff7.m) v(xa.xcore.xdline.xff7.mb) v(xa.xcore.xdline.xff7.s) v(xa.xcore.xdline.xff7.sb) v(xa.xcore.xdline.xff8.m) v(xa.xcore.xdline.xff8.mb) v(xa.xcore.xdline.xff8.s) v(xa.xcore.xdline.xff8.sb) v(xa.xcore.xdline.xff9.m) v(xa.xcore.xdline.xff9.mb) v(xa.xcore.xdline.xff9.s) v(xa.xcore.xdline.xff9.sb) v(xa.xcore.xdline.xff10.m) v(xa.xcore.xdline.xff10.mb) v(xa.xcore.xdline.xff10.s) v(xa.xcore.xdline.xff10.sb) v(xa.xcore.xdline.xff11.m) v(xa.xcore.xdline.xff11.mb) v(xa.xcore.xdline.xff11.s) v(xa.xcore.xdline.xff11.sb) v(xa.xcore.xdline.xff12.m) v(xa.xcore.xdline.xff12.mb) v(xa.xcore.xdline.xff12.s) v(xa.xcore.xdline.xff12.sb) v(xa.xcore.xdline.xff13.m) v(xa.xcore.xdline.xff13.mb) v(xa.xcore.xdline.xff13.s) v(xa.xcore.xdline.xff13.sb) v(xa.xcore.xdline.xff14.m) v(xa.xcore.xdline.xff14.mb) v(xa.xcore.xdline.xff14.s) v(xa.xcore.xdline.xff14.sb) v(xa.xcore.xdline.xff15.m) v(xa.xcore.xdline.xff15.mb) v(xa.xcore.xdline.xff15.s) v(xa.xcore.xdline.xff15.sb) v(xa.xcore.xdline.xff16.m) v(xa.xcore.xdline.xff16.mb) v(xa.xcore.xdline.xff16.s) v(xa.xcore.xdline.xff16.sb) v(xa.xcore.xdline.xff17.m) v(xa.xcore.xdline.xff17.mb) v(xa.xcore.xdline.xff17.s) v(xa.xcore.xdline.xff17.sb) v(xa.xcore.xdline.xff18.m) v(xa.xcore.xdline.xff18.mb) v(xa.xcore.xdline.xff18.s) v(xa.xcore.xdline.xff18.sb) v(xa.xcore.xdline.xff19.m) v(xa.xcore.xdline.xff19.mb) v(xa.xcore.xdline.xff19.s) v(xa.xcore.xdline.xff19.sb) v(xa.xcore.xdline.xff20.m) v(xa.xcore.xdline.xff20.mb) v(xa.xcore.xdline.xff20.s) v(xa.xcore.xdline.xff20.sb) v(xa.xcore.xdline.xff21.m) v(xa.xcore.xdline.xff21.mb) v(xa.xcore.xdline.xff21.s) v(xa.xcore.xdline.xff21.sb) v(xa.xcore.xdline.xff22.m) v(xa.xcore.xdline.xff22.mb) v(xa.xcore.xdline.xff22.s) v(xa.xcore.xdline.xff22.sb) v(xa.xcore.xdline.xff23.m) v(xa.xcore.xdline.xff23.mb) v(xa.xcore.xdline.xff23.s) v(xa.xcore.xdline.xff23.sb) v(xb.xcore.xdline.xff0.m) v(xb.xcore.xdline.xff0.mb) v(xb.xcore.xdline.xff0.s) v(xb.xcore.xdline.xff0.sb) v(xb.xcore.xdline.xff1.m) v(xb.xcore.xdline.xff1.mb) v(xb.xcore.xdline.xff1.s) v(xb.xcore.xdline.xff1.sb) v(xb.xcore.xdline.xff2.m) v(xb.xcore.xdline.xff2.mb) v(xb.xcore.xdline.xff2.s) v(xb.xcore.xdline.xff2.sb) v(xb.xcore.xdline.xff3.m) v(xb.xcore.xdline.xff3.mb) v(xb.xcore.xdline.xff3.s) v(xb.xcore.xdline.xff3.sb) v(xb.xcore.xdline.xff4.m) v(xb.xcore.xdline.xff4.mb) v(xb.xcore.xdline.xff4.s) v(xb.xcore.xdline.xff4.sb) v(xb.xcore.xdline.xff5.m) v(xb.xcore.xdline.xff5.mb) v(xb.xcore.xdline.xff5.s) v(xb.xcore.xdline.xff5.sb) v(xb.xcore.xdline.xff6.m) v(xb.xcore.xdline.xff6.mb) v(xb.xcore.xdline.xff6.s) v(xb.xcore.xdline.xff6.sb) v(xb.xcore.xdline.xff7.m) v(xb.xcore.xdline.xff7.mb) v(xb.xcore.xdline.xff7.s) v(xb.xcore.xdline.xff7.sb) v(xb.xcore.xdline.xff8.m) v(xb.xcore.xdline.xff8.mb) v(xb.xcore.xdline.xff8.s) v(xb.xcore.xdline.xff8.sb) v(xb.xcore.xdline.xff9.m) v(xb.xcore.xdline.xff9.mb) v(xb.xcore.xdline.xff9.s) v(xb.xcore.xdline.xff9.sb) v(xb.xcore.xdline.xff10.m) v(xb.xcore.xdline.xff10.mb) v(xb.xcore.xdline.xff10.s) v(xb.xcore.xdline.xff10.sb) v(xb.xcore.xdline.xff11.m) v(xb.xcore.xdline.xff11.mb) v(xb.xcore.xdline.xff11.s) v(xb.xcore.xdline.xff11.sb) v(xb.xcore.xdline.xff12.m) v(xb.xcore.xdline.xff12.mb) v(xb.xcore.xdline.xff12.s) v(xb.xcore.xdline.xff12.sb) v(xb.xcore.xdline.xff13.m) v(xb.xcore.xdline.xff13.mb) v(xb.xcore.xdline.xff13.s) v(xb.xcore.xdline.xff13.sb) v(xb.xcore.xdline.xff14.m) v(xb.xcore.xdline.xff14.mb) v(xb.xcore.xdline.xff14.s) v(xb.xcore.xdline.xff14.sb) v(xb.xcore.xdline.xff15.m) v(xb.xcore.xdline.xff15.mb) v(xb.xcore.xdline.xff15.s) v(xb.xcore.xdline.xff15.sb) v(xb.xcore.xdline.xff16.m) v(xb.xcore.xdline.xff16.mb) v(xb.xcore.xdline.xff16.s) v(xb.xcore.xdline.xff16.sb) v(xb.xcore.xdline.xff17.m) v(xb.xcore.xdline.xff17.mb) v(xb.xcore.xdline.xff17.s) v(xb.xcore.xdline.xff17.sb) v(xb.xcore.xdline.xff18.m) v(xb.xcore.xdline.xff18.mb) v(xb.xcore.xdline.xff18.s) v(xb.xcore.xdline.xff18.sb) v(xb.xcore.xdline.xff19.m) v(xb.xcore.xdline.xff19.mb) v(xb.xcore.xdline.xff19.s) v(xb.xcore.xdline.xff19.sb) v(xb.xcore.xdline.xff20.m) v(xb.xcore.xdline.xff20.mb) v(xb.xcore.xdline.xff20.s) v(xb.xcore.xdline.xff20.sb) v(xb.xcore.xdline.xff21.m) v(xb.xcore.xdline.xff21.mb) v(xb.xcore.xdline.xff21.s) v(xb.xcore.xdline.xff21.sb) v(xb.xcore.xdline.xff22.m) v(xb.xcore.xdline.xff22.mb) v(xb.xcore.xdline.xff22.s) v(xb.xcore.xdline.xff22.sb) v(xb.xcore.xdline.xff23.m) v(xb.xcore.xdline.xff23.mb) v(xb.xcore.xdline.xff23.s) v(xb.xcore.xdline.xff23.sb)
.endc
.end
