delta-sigma stream through the whole circuit at typical
* the run starts unmuted with the delay line already holding the stream, so
* the gate line is settled and every period of the record is valid

.include cells/ventap.spice
.include build/stim/stream_din.inc
.include build/stim/stream_ic.inc

* a time-step tolerance of twice the default: 18% fewer time points, with the
* error within 0.04 dB, the power within 0.14% and the fitted delay within
* 5 ps of a run at the default
.option trtol=14

.param period=3.90625n edge=50p

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
rdin din_src din 100

* core held in its ready state
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100
iref 0 iref 10u

xdut vdd 0 clk din pd sleep mute boost iref outp outn ventap_core

* the sequencer's clock gate on the same rail and clock, disabled as it is
* after ready; the rest of its gate netlist is static then, so it is left
* out and its leakage is measured once by the seq_idle bench
rgate 0 gate 100
xclockgate gclk clk gate vdd 0 sg13g2_lgcp_1
* clock pins of the 23 flip-flops behind the gate, 2.77 fF each (typical Liberty)
cgclk gclk 0 64f

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(outp) v(outn) v(vdd) i(vdd)
tran 20p $&stream_stop 0 300p
meas tran idd avg i(vdd) from=$&record_start to=$&stream_stop
let power_mw = -1e3*idd*v(vdd)[0]
echo "power_mw = $&power_mw"
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata stream.txt out
.endc
.end
