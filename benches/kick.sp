gate-line kick at wake: drivers, bias, array and loads without the delay line
* copy a boosts for 96 clocks, the default wake_cycles, copy b has boost held low; every tap holds 1.
* released at 50 ns, the drivers leave power-down two clocks later, unmuted
* 0.45 us after release, back in power-down at 0.7 us and released again
* after the shortest power-down time

.include cells/ventap.spice

.param period=3.90625n edge=50p release=0.05u start={release+2*period}
.param unmute={release+0.45u} sleep={release+0.7u} asleep=0.4u rewake={sleep+asleep}
.param restart={rewake+2*period} boost_time={96*period}
.csparam release={release}
.csparam unmute={unmute}
.csparam sleep={sleep}
.csparam rewake={rewake}
.csparam boost_end={start+boost_time}
.csparam stop={rewake+0.45u}

vdd vdd 0 {vdd}
iref_a 0 iref_a 10u
iref_b 0 iref_b 10u

* sequencer outputs as the sequencer makes them, through 100 ohm
vpd pd_src 0 pwl(0 {vdd} {release-edge/2} {vdd} {release+edge/2} 0
+ {sleep-edge/2} 0 {sleep+edge/2} {vdd} {rewake-edge/2} {vdd} {rewake+edge/2} 0)
rpd pd_src pd 100
vsleep sleep_src 0 pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0
+ {sleep-edge/2} 0 {sleep+edge/2} {vdd} {restart-edge/2} {vdd} {restart+edge/2} 0)
rsleep sleep_src sleep 100
vboost boost_src 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd}
+ {start+boost_time-edge/2} {vdd} {start+boost_time+edge/2} 0
+ {restart-edge/2} 0 {restart+edge/2} {vdd}
+ {restart+boost_time-edge/2} {vdd} {restart+boost_time+edge/2} 0)
rboost boost_src boost 100
rnoboost 0 noboost 100
vmute mute_src 0 pwl(0 {vdd} {unmute-edge/2} {vdd} {unmute+edge/2} 0
+ {sleep-edge/2} 0 {sleep+edge/2} {vdd})
rmute mute_src mute 100
rq vdd q 100
rqb 0 qb 100

xa vdd 0
+ q q q q q q q q q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ mute sleep pd boost iref_a outp_a outn_a ventap_dac
xb vdd 0
+ q q q q q q q q q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ mute sleep pd noboost iref_b outp_b outn_b ventap_dac

xcpa outp_a 0 cap_cmim w=25.8u l=25.8u
xcna outn_a 0 cap_cmim w=25.8u l=25.8u
xcpb outp_b 0 cap_cmim w=25.8u l=25.8u
xcnb outn_b 0 cap_cmim w=25.8u l=25.8u

.control
save v(xa.vb) v(xb.vb)
tran 10p $&stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(xa.vb) v(xb.vb)
echo "release $&release" > kick_times.txt
echo "unmute $&unmute" >> kick_times.txt
echo "sleep $&sleep" >> kick_times.txt
echo "rewake $&rewake" >> kick_times.txt
echo "boost_end $&boost_end" >> kick_times.txt
.endc
.end
