.subckt ventap_bias vdd vss iref pd boost sleep mute vb replica_w=34.4u unmute_c=6.1u

* pin resistor carries only the reference, so its noise stays off the gate line
xrpin iref vb vss rppd w=0.5u l=0.5u b=0 m=1

* input stack, 6.4 units: six unit devices and a 0.4 unit slice
xsource tail vb vss vss sg13_lv_nmos w=0.9u l=4.3u ng=1 m=6
+ as=0.27p ad=0.27p ps=2.4u pd=2.4u
xsourceslice tail vb vss vss sg13_lv_nmos w=0.36u l=4.3u ng=1
+ as=0.108p ad=0.108p ps=1.32u pd=1.32u
xcascode vb vb tail vss sg13_lv_nmos w=3u l=0.35u ng=2 m=6
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u
xcascodeslice vb vb tail vss sg13_lv_nmos w=1.2u l=0.35u ng=1
+ as=0.36p ad=0.36p ps=3u pd=3u

* kick replica: its channels form as sleep falls with the drivers' release
* and take back the charge that the units' channels and the rising switch-gate
* lines give to the line; it hangs on the line while pd or boost is high and
* holds its charge otherwise, so its load is gone once boost ends
* 16 devices like the unit cascode, sized between ss_cold and ff_hot, where
* the residue has opposite signs
xattachpd held pd vb vss sg13_lv_nmos w=2u l=0.13u $ narrow, since its channel charge lands on the line as it opens
+ as=0.6p ad=0.6p ps=4.6u pd=4.6u
xattachboost held boost vb vss sg13_lv_nmos w=2u l=0.13u
+ as=0.6p ad=0.6p ps=4.6u pd=4.6u
xreplica sleep held sleep vss sg13_lv_nmos w={replica_w} l=0.35u m=16
+ as={3e-7*replica_w} ad={3e-7*replica_w} ps={2*replica_w+6e-7} pd={2*replica_w+6e-7}
* holds the gate on the line while unmuted; left floating through a packet
* it leaks toward sleep by 60 to 220 mV a millisecond through its own gate
* oxide, and pd then shares that charge with the line
xattachunmute held unmute vb vss sg13_lv_nmos w=0.3u l=0.13u
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u

* unmute step: every unit's common-source node falls as its current leaves
* the switch pair for one switch, and the cascodes and the falling switch-gate
* lines pull the line down; the rising edge of the inverted mute puts the
* same charge back
xnunmute unmute mute vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpunmute unmute mute vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xcunmute unmute vb cap_cmim w={unmute_c} l={unmute_c}
.ends
