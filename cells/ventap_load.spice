.subckt ventap_load vdd vss outp outn
* 5.8 squares at 260 ohm/sq, about 1.5 kohm, drawn as one matched pair
xloadp vdd outp vss rppd w=1u l=5.8u b=0 m=1
xloadn vdd outn vss rppd w=1u l=5.8u b=0 m=1
.ends
