.subckt ventap_clkinv vdd vss in out en enb wn=0.2 wp=0.3
* default size drives only the latch nodes
* clock devices next to the output, so that the disabled gate shares little charge with it
xpin up in vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u as={wp*0.3p} ad={wp*0.3p} ps={2*(wp+0.3)*1u} pd={2*(wp+0.3)*1u}
xpen out enb up vdd sg13_lv_pmos w={wp*1u} l=0.13u as={wp*0.3p} ad={wp*0.3p} ps={2*(wp+0.3)*1u} pd={2*(wp+0.3)*1u}
xnen out en down vss sg13_lv_nmos w={wn*1u} l=0.13u as={wn*0.3p} ad={wn*0.3p} ps={2*(wn+0.3)*1u} pd={2*(wn+0.3)*1u}
xnin down in vss vss sg13_lv_nmos w={wn*1u} l=0.13u as={wn*0.3p} ad={wn*0.3p} ps={2*(wn+0.3)*1u} pd={2*(wn+0.3)*1u}
.ends ventap_clkinv

.subckt ventap_dff vdd vss ck ckb d db q qb

* master, open while ck is low
xmasterm vdd vss db m ckb ck ventap_clkinv
xmastermb vdd vss d mb ckb ck ventap_clkinv
xholdm vdd vss mb m ck ckb ventap_clkinv
xholdmb vdd vss m mb ck ckb ventap_clkinv

* slave, open while ck is high
* both slave nodes are written at the same edge from settled master nodes, so q and qb switch together
xslaves vdd vss mb s ck ckb ventap_clkinv wn=0.4 wp=0.6 $ also drives an output buffer
xslavesb vdd vss m sb ck ckb ventap_clkinv wn=0.4 wp=0.6
xholds vdd vss sb s ckb ck ventap_clkinv
xholdsb vdd vss s sb ckb ck ventap_clkinv

* equal output buffers
* pmos at l=0.2u, which leaks a quarter as much when the clock is stopped
xnq q sb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ line, next stage and a driver of up to 21 units
xpq q sb vdd vdd sg13_lv_pmos w=2.2u l=0.2u as=0.66p ad=0.66p ps=5u pd=5u
xnqb qb s vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xpqb qb s vdd vdd sg13_lv_pmos w=2.2u l=0.2u as=0.66p ad=0.66p ps=5u pd=5u
.ends ventap_dff

.subckt ventap_dline vdd vss clk d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23

* clock buffer
* pmos at l=0.2u to limit leakage with the clock stopped
xnclkin clkn clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ about 6 fF on the clock pin
xpclkin clkn clk vdd vdd sg13_lv_pmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnclkd clkd clkn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ same as the input stage
xpclkd clkd clkn vdd vdd sg13_lv_pmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
* always-on pass gate in the ck path, matching the extra inverter in the ckb path
xnpass clknd vdd clkn vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ same as the inverter it matches
xppass clknd vss clkn vdd sg13_lv_pmos w=2.2u l=0.13u as=0.66p ad=0.66p ps=5u pd=5u
xnck ck clknd vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ trunk of 24 flip-flops and its wire
xpck ck clknd vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnckb ckb clkd vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same as the ck trunk
xpckb ckb clkd vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* wire estimates, clock trunks
cwck ck vss 40f
cwckb ckb vss 40f

* input complement
xndb db d vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u $ drives one flip-flop input
xpdb db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* chain
xff0 vdd vss ck ckb d db q0 qb0 ventap_dff
xff1 vdd vss ck ckb q0 qb0 q1 qb1 ventap_dff
xff2 vdd vss ck ckb q1 qb1 q2 qb2 ventap_dff
xff3 vdd vss ck ckb q2 qb2 q3 qb3 ventap_dff
xff4 vdd vss ck ckb q3 qb3 q4 qb4 ventap_dff
xff5 vdd vss ck ckb q4 qb4 q5 qb5 ventap_dff
xff6 vdd vss ck ckb q5 qb5 q6 qb6 ventap_dff
xff7 vdd vss ck ckb q6 qb6 q7 qb7 ventap_dff
xff8 vdd vss ck ckb q7 qb7 q8 qb8 ventap_dff
xff9 vdd vss ck ckb q8 qb8 q9 qb9 ventap_dff
xff10 vdd vss ck ckb q9 qb9 q10 qb10 ventap_dff
xff11 vdd vss ck ckb q10 qb10 q11 qb11 ventap_dff
xff12 vdd vss ck ckb q11 qb11 q12 qb12 ventap_dff
xff13 vdd vss ck ckb q12 qb12 q13 qb13 ventap_dff
xff14 vdd vss ck ckb q13 qb13 q14 qb14 ventap_dff
xff15 vdd vss ck ckb q14 qb14 q15 qb15 ventap_dff
xff16 vdd vss ck ckb q15 qb15 q16 qb16 ventap_dff
xff17 vdd vss ck ckb q16 qb16 q17 qb17 ventap_dff
xff18 vdd vss ck ckb q17 qb17 q18 qb18 ventap_dff
xff19 vdd vss ck ckb q18 qb18 q19 qb19 ventap_dff
xff20 vdd vss ck ckb q19 qb19 q20 qb20 ventap_dff
xff21 vdd vss ck ckb q20 qb20 q21 qb21 ventap_dff
xff22 vdd vss ck ckb q21 qb21 q22 qb22 ventap_dff
xff23 vdd vss ck ckb q22 qb22 q23 qb23 ventap_dff

* wire estimates, tap lines to the drivers
cwq0 q0 vss 5f
cwqb0 qb0 vss 5f
cwq1 q1 vss 5f
cwqb1 qb1 vss 5f
cwq2 q2 vss 5f
cwqb2 qb2 vss 5f
cwq3 q3 vss 5f
cwqb3 qb3 vss 5f
cwq4 q4 vss 5f
cwqb4 qb4 vss 5f
cwq5 q5 vss 5f
cwqb5 qb5 vss 5f
cwq6 q6 vss 5f
cwqb6 qb6 vss 5f
cwq7 q7 vss 5f
cwqb7 qb7 vss 5f
cwq8 q8 vss 5f
cwqb8 qb8 vss 5f
cwq9 q9 vss 5f
cwqb9 qb9 vss 5f
cwq10 q10 vss 5f
cwqb10 qb10 vss 5f
cwq11 q11 vss 5f
cwqb11 qb11 vss 5f
cwq12 q12 vss 5f
cwqb12 qb12 vss 5f
cwq13 q13 vss 5f
cwqb13 qb13 vss 5f
cwq14 q14 vss 5f
cwqb14 qb14 vss 5f
cwq15 q15 vss 5f
cwqb15 qb15 vss 5f
cwq16 q16 vss 5f
cwqb16 qb16 vss 5f
cwq17 q17 vss 5f
cwqb17 qb17 vss 5f
cwq18 q18 vss 5f
cwqb18 qb18 vss 5f
cwq19 q19 vss 5f
cwqb19 qb19 vss 5f
cwq20 q20 vss 5f
cwqb20 qb20 vss 5f
cwq21 q21 vss 5f
cwqb21 qb21 vss 5f
cwq22 q22 vss 5f
cwqb22 qb22 vss 5f
cwq23 q23 vss 5f
cwqb23 qb23 vss 5f
.ends ventap_dline
