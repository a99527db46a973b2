.subckt ventap_driver vdd vss q qb mute pd sp sn units=1

* both stages grow with the tap's load (units switch gates and wire), with a fixed share for the trunk
.param latch={0.05*(units+3)}
.param stage={0.08*(units+2.6)}

* power-down complement
xnpdb pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ static, minimum size
xppdb pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* cross-coupled nor pair, outputs cross low
* the falling side leads because the rising side waits for it through the stacked pmos
xnq a q foot vss sg13_lv_nmos w={latch*1u} l=0.13u $ small next to the q line, so taps load it alike
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
xnb a b foot vss sg13_lv_nmos w={latch*1u} l=0.13u
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
xnmutea a mute foot vss sg13_lv_nmos w={latch*1u} l=0.13u
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
xnqb b qb foot vss sg13_lv_nmos w={latch*1u} l=0.13u
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
xna b a foot vss sg13_lv_nmos w={latch*1u} l=0.13u
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
xnmuteb b mute foot vss sg13_lv_nmos w={latch*1u} l=0.13u
+ as={latch*0.3p} ad={latch*0.3p} ps={2*(latch+0.3)*1u} pd={2*(latch+0.3)*1u}
* shared foot, only one side pulls down at a time, kept narrow because it leaks in power-down
xnfoot foot pdb vss vss sg13_lv_nmos w={1.5*latch*1u} l=0.13u
+ as={1.5*latch*0.3p} ad={1.5*latch*0.3p} ps={2*(1.5*latch+0.3)*1u} pd={2*(1.5*latch+0.3)*1u}
* shared mute head, wide so that it adds little to the stack
xpmute head mute vdd vdd sg13_lv_pmos w={4*latch*1u} l=0.13u
+ as={4*latch*0.3p} ad={4*latch*0.3p} ps={2*(4*latch+0.3)*1u} pd={2*(4*latch+0.3)*1u}
xpq aq q head vdd sg13_lv_pmos w={2.5*latch*1u} l=0.13u $ two in series, sets how late the rising side follows
+ as={2.5*latch*0.3p} ad={2.5*latch*0.3p} ps={2*(2.5*latch+0.3)*1u} pd={2*(2.5*latch+0.3)*1u}
xpb a b aq vdd sg13_lv_pmos w={2.5*latch*1u} l=0.13u
+ as={2.5*latch*0.3p} ad={2.5*latch*0.3p} ps={2*(2.5*latch+0.3)*1u} pd={2*(2.5*latch+0.3)*1u}
xpqb bq qb head vdd sg13_lv_pmos w={2.5*latch*1u} l=0.13u
+ as={2.5*latch*0.3p} ad={2.5*latch*0.3p} ps={2*(2.5*latch+0.3)*1u} pd={2*(2.5*latch+0.3)*1u}
xpa b a bq vdd sg13_lv_pmos w={2.5*latch*1u} l=0.13u
+ as={2.5*latch*0.3p} ad={2.5*latch*0.3p} ps={2*(2.5*latch+0.3)*1u} pd={2*(2.5*latch+0.3)*1u}
* power-down pull-ups, a and b high so that the output pull-ups stack two off devices
xpholda a pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ static, minimum size
xpholdb b pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* output nor gates, switch gates cross high
* strong pull-up and weak pull-down so that the rising gate leads, header wider than the pull-up against droop
* headers at l=0.2u, stacked with the off pull-up in power-down, to limit leakage
xpheadp headp pd vdd vdd sg13_lv_pmos w={5.5*stage*1u} l=0.2u
+ as={5.5*stage*0.3p} ad={5.5*stage*0.3p} ps={2*(5.5*stage+0.3)*1u} pd={2*(5.5*stage+0.3)*1u}
xpsp sp a headp vdd sg13_lv_pmos w={3*stage*1u} l=0.13u $ rise of about 190 ps at tt into the tap load
+ as={3*stage*0.3p} ad={3*stage*0.3p} ps={2*(3*stage+0.3)*1u} pd={2*(3*stage+0.3)*1u}
xnsp sp a vss vss sg13_lv_nmos w={stage*1u} l=0.13u $ slower fall keeps the crossing high
+ as={stage*0.3p} ad={stage*0.3p} ps={2*(stage+0.3)*1u} pd={2*(stage+0.3)*1u}
xnpdp sp pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ only holds the gate low in power-down
xpheadn headn pd vdd vdd sg13_lv_pmos w={5.5*stage*1u} l=0.2u
+ as={5.5*stage*0.3p} ad={5.5*stage*0.3p} ps={2*(5.5*stage+0.3)*1u} pd={2*(5.5*stage+0.3)*1u}
xpsn sn b headn vdd sg13_lv_pmos w={3*stage*1u} l=0.13u
+ as={3*stage*0.3p} ad={3*stage*0.3p} ps={2*(3*stage+0.3)*1u} pd={2*(3*stage+0.3)*1u}
xnsn sn b vss vss sg13_lv_nmos w={stage*1u} l=0.13u
+ as={stage*0.3p} ad={stage*0.3p} ps={2*(stage+0.3)*1u} pd={2*(stage+0.3)*1u}
xnpdn sn pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ only holds the gate low in power-down
.ends ventap_driver
