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

* every vector, so that the post script finds the latch nodes of the delay
* lines and of the sequencers that build/stim/pd_latches.txt names
set wr_singlescale
set wr_vecnames
wrdata latches.txt all
.endc
.end
