array leakage in power-down, drivers, bias, array and loads without the delay line
* copy a is in power-down with every tap holding one, copy b is awake and
* unmuted with every tap at one; the loads reach the array through 0 V
* sources, so the array's current is read on its own

.include cells/ventap_driver.spice
.include cells/ventap_bias.spice
.include cells/ventap_array.spice
.include cells/ventap_load.spice

* the drivers, bias and array of ventap_dac, with the loads left outside
.subckt leak_core vdd vss q qb mute sleep pd boost iref outp outn
xdrv3 vdd vss q qb mute sleep sp3 sn3 ventap_driver units=1
xdrv4 vdd vss q qb mute sleep sp4 sn4 ventap_driver units=2
xdrv5 vdd vss q qb mute sleep sp5 sn5 ventap_driver units=4
xdrv6 vdd vss q qb mute sleep sp6 sn6 ventap_driver units=7
xdrv7 vdd vss q qb mute sleep sp7 sn7 ventap_driver units=10
xdrv8 vdd vss q qb mute sleep sp8 sn8 ventap_driver units=14
xdrv9 vdd vss q qb mute sleep sp9 sn9 ventap_driver units=17
xdrv10 vdd vss q qb mute sleep sp10 sn10 ventap_driver units=20
xdrv11 vdd vss q qb mute sleep sp11 sn11 ventap_driver units=21
xdrv12 vdd vss q qb mute sleep sp12 sn12 ventap_driver units=21
xdrv13 vdd vss q qb mute sleep sp13 sn13 ventap_driver units=20
xdrv14 vdd vss q qb mute sleep sp14 sn14 ventap_driver units=17
xdrv15 vdd vss q qb mute sleep sp15 sn15 ventap_driver units=14
xdrv16 vdd vss q qb mute sleep sp16 sn16 ventap_driver units=10
xdrv17 vdd vss q qb mute sleep sp17 sn17 ventap_driver units=7
xdrv18 vdd vss q qb mute sleep sp18 sn18 ventap_driver units=4
xdrv19 vdd vss q qb mute sleep sp19 sn19 ventap_driver units=2
xdrv20 vdd vss q qb mute sleep sp20 sn20 ventap_driver units=1

xarray vss vb
+ vss vss vss sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 vss vss vss
+ vss vss vss sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 vss vss vss
+ outp outn ventap_array

xbias vdd vss iref pd boost sleep mute vb ventap_bias
.ends

vdd vdd 0 {vdd}

* rails: each copy's block, and its loads inside it
va vdd vdd_a 0
vla vdd_a load_a 0
vb vdd vdd_b 0
vlb vdd_b load_b 0

iref_a 0 iref_a 10u
iref_b 0 iref_b 10u

* copy a asleep as the sequencer leaves it: pd, sleep and mute high, boost low
rpd vdd pd_a 100
rsleep vdd sleep_a 100
rmute vdd mute_a 100
rq vdd q 100
rlow 0 low 100

xa vdd_a 0 q low mute_a sleep_a pd_a low iref_a outp_a outn_a leak_core
xloada load_a 0 pd_a loadp_a loadn_a ventap_load
vpa loadp_a outp_a 0
vna loadn_a outn_a 0

xb vdd_b 0 q low low low low low iref_b outp_b outn_b leak_core
xloadb load_b 0 low loadp_b loadn_b ventap_load
vpb loadp_b outp_b 0
vnb loadn_b outn_b 0

.control
op
set wr_singlescale
set wr_vecnames
wrdata leak.txt v(vdd) i(va) i(vla) i(vpa) i(vna) v(outp_a) v(outn_a) i(vpb) v(outp_b) v(outn_b)
.endc
.end
