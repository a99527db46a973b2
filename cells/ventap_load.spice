.subckt ventap_load vdd vss pd outp outn

* shared header, off in power-down so that the outputs fall and the off
* switches lose their drain voltage; it carries the constant 300 uA sum
* and moves only the common mode
xheader rail pd vdd vdd sg13_lv_pmos w=120u l=0.25u ng=24 $ about 38 ohm at ss_cold, 11 mV at 300 uA
+ as=24.3p ad=22.8p ps=139.72u pd=129.12u $ 0.25 um: longer leaks little less for the same on-resistance

* 5.8 squares at 260 ohm/sq, about 1.5 kohm, drawn as one matched pair
xloadp rail outp vss rppd w=1u l=5.8u b=0 m=1
xloadn rail outn vss rppd w=1u l=5.8u b=0 m=1
.ends
