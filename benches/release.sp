gate-line release after a long packet: drivers, bias, array and loads without the delay line
* boosts for 96 clocks from a release at 50 ns and is unmuted 0.45 us later,
* as in the kick bench; every tap holds 1 and no clock runs through the
* awake phase, then pd rises for the shortest power-down time and the IP is
* released again with its boost
* the packet runs first with a long step limit, because nothing switches in
* it; the power-down and the second release then run with a 1 ns step limit
* from the awake operating point, with the replica's floating gate held at
* the packet's end value while that point is found

.include cells/ventap.spice

.param period=3.90625n edge=50p release=0.05u start={release+2*period}
.param awake=1m asleep=0.4u boost_time={96*period}
.param unmute={release+0.45u} sleep={unmute+awake}
.param lead=20n rewake={lead+asleep} restart={rewake+2*period}
.param packet_step=2u release_step=1n
.param held_start=0 clamp=0 phase=1
.csparam packet_step={packet_step}
.csparam release_step={release_step}
.csparam release={release}
.csparam boost_end={start+boost_time}
.csparam sleep={sleep}
.csparam lead={lead}
.csparam rewake={rewake}
.csparam stop={rewake+0.45u}

* each control starts at level 0 or 1 and toggles at its first and second time
.param never=1
.param pd_level={phase == 1 ? 1 : 0}
.param pd_first={phase == 1 ? release : lead}
.param pd_second={phase == 1 ? never : rewake}
.param sleep_level={phase == 1 ? 1 : 0}
.param sleep_first={phase == 1 ? start : lead}
.param sleep_second={phase == 1 ? never : restart}
.param boost_first={phase == 1 ? start : restart}
.param mute_level={phase == 1 ? 1 : 0}
.param mute_first={phase == 1 ? unmute : lead}

vdd vdd 0 {vdd}
iref 0 iref 10u

* sequencer outputs as the sequencer makes them, through 100 ohm
vpd pd_src 0 pwl(0 {vdd*pd_level} {pd_first-edge/2} {vdd*pd_level} {pd_first+edge/2} {vdd*(1-pd_level)}
+ {pd_second-edge/2} {vdd*(1-pd_level)} {pd_second+edge/2} {vdd*pd_level})
rpd pd_src pd 100
vsleep sleep_src 0 pwl(0 {vdd*sleep_level} {sleep_first-edge/2} {vdd*sleep_level}
+ {sleep_first+edge/2} {vdd*(1-sleep_level)} {sleep_second-edge/2} {vdd*(1-sleep_level)}
+ {sleep_second+edge/2} {vdd*sleep_level})
rsleep sleep_src sleep 100
vboost boost_src 0 pwl(0 0 {boost_first-edge/2} 0 {boost_first+edge/2} {vdd}
+ {boost_first+boost_time-edge/2} {vdd} {boost_first+boost_time+edge/2} 0)
rboost boost_src boost 100
vmute mute_src 0 pwl(0 {vdd*mute_level} {mute_first-edge/2} {vdd*mute_level}
+ {mute_first+edge/2} {vdd*(1-mute_level)})
rmute mute_src mute 100
rq vdd q 100
rqb 0 qb 100

xdac vdd 0
+ q q q q q q q q q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ mute sleep pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

* holds the floating gate at held_start through 1 mohm in the operating
* point only, and carries nothing once the transient runs
bhold xdac.xbias.held 0 i={clamp}*((time <= 0) ? (v(xdac.xbias.held)-{held_start})*1e3 : 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdac.vb) v(xdac.xbias.held)

* wake and packet
tran 1n $&sleep 0 $&packet_step
wrdata release_packet.txt v(xdac.vb) v(xdac.xbias.held)
let held_end = v(xdac.xbias.held)[length(v(xdac.xbias.held)) - 1]
echo "release $&release" > release_times.txt
echo "boost_end $&boost_end" >> release_times.txt
echo "sleep $&sleep" >> release_times.txt
echo "lead $&lead" >> release_times.txt
echo "rewake $&rewake" >> release_times.txt
echo "stop $&stop" >> release_times.txt
echo "held_end $&held_end" >> release_times.txt
alterparam held_start = $&held_end
alterparam clamp = 1
alterparam phase = 2
reset

* power-down and second release
tran 10p $&stop 0 $&release_step
wrdata release_rewake.txt v(xdac.vb) v(xdac.xbias.held)
rusage time
.endc
.end
