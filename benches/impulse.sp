impulse response and full scale of the whole circuit
* every tap holds 1 from the start, which is the full-scale state at time 0;
* one isolated 0 then passes the delay line, and the response is the output
* less the all-ones output of the period before it

.include cells/ventap.spice
.include build/stim/impulse_ic.inc

.param period=3.90625n edge=50p
.csparam period={period}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100

* the 0 is sampled by the rising edge at 4.5 periods
vdin din_src 0 pwl(0 {vdd} {4*period} {vdd} {4*period+edge} 0 {5*period} 0 {5*period+edge} {vdd})
rdin din_src din 100

* sequencer held in its ready state
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100
iref 0 iref 10u

xdut vdd 0 clk din pd sleep mute boost iref outp outn ventap_core

* next stage, 1 pF a side
xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

* replica load carrying full-scale current, for the load resistance with its header
xrload vdd 0 0 rl_p rl_n ventap_load
itest rl_p 0 300u

.control
save v(outp) v(outn) v(rl_p) v(vdd) v(xdut.xdac.xarray.cs11)
tran 10p 128.90625n 0 300p
let rload = (v(vdd)[0] - v(rl_p)[0])/300u
let fullscale_ua = 1e6*(v(vdd)[0] - v(outp)[0])/rload
echo "rload_ohm = $&rload"
echo "fullscale_ua = $&fullscale_ua"
* largest excursion of one unit's common-source node from its average
meas tran cs_mean avg v(xdut.xdac.xarray.cs11) from=10n to=128n
meas tran cs_high max v(xdut.xdac.xarray.cs11) from=10n to=128n
meas tran cs_low min v(xdut.xdac.xarray.cs11) from=10n to=128n
let cs_rise = cs_high - cs_mean
let cs_fall = cs_mean - cs_low
let cs_step_mv = 500*(cs_rise + cs_fall + abs(cs_rise - cs_fall))
echo "cs_step_mv = $&cs_step_mv"
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt out
.endc
.end
