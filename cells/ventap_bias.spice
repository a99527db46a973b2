.subckt ventap_bias vdd vss iref boost vb

* the gate line recovers from the wake kick with the stack's own time
* constant, so boost and vdd are not connected here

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
.ends
