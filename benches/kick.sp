gate-line kick at wake: drivers, bias, array and loads without the delay line
* every tap holds 1; pd falls at 1 us and the line's recovery is read to 0.5 mV

.include cells/ventap.spice

.param edge=50p release=1u
.csparam release={release}
.csparam stop={release + 1.5u}
.csparam vdd_half={vdd/2}

vdd vdd 0 {vdd}
iref 0 iref 10u
vpd pd_src 0 pwl(0 {vdd} {release-edge/2} {vdd} {release+edge/2} 0)
rpd pd_src pd 100
rmute vdd mute 100
rboost 0 boost 100
rq vdd q 100
rqb 0 qb 100

xdac vdd 0
+ q q q q q q q q q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ mute pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(xdac.vb) v(pd) v(outp) v(outn)
tran 10p $&stop 0 1n
meas tran line_asleep find v(xdac.vb) at=$&release
meas tran line_final find v(xdac.vb) at=$&stop
meas tran line_peak max v(xdac.vb) from=$&release to=$&stop
let kick_mv = 1e3*(line_peak - line_asleep)
let offset_mv = 1e3*(line_asleep - line_final)
echo "kick_mv = $&kick_mv"
echo "asleep_offset_mv = $&offset_mv"
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(xdac.vb)
.endc
.end
