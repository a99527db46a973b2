Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or
the reason it stands.

Gate-line kick at wake-up exceeds its budget
--------------------------------------------

In power-down every unit's source and cascode conduct with no drain voltage,
so their channels are fully inverted. When the switch gates rise the
channels give that charge back to the gate line. With the first cascode
(6 um by 0.5 um) the line jumped by 148 mV at ss_cold, 185 mV at tt and
227 mV at ff_hot against a budget of 0.1 V, and in the whole circuit it was
within 0.5 mV only 0.680 to 0.715 us after release, later than unmute, so
ready rose before the output had settled.

Block runs of the kick bench at tt (schematic array) with four cascode
sizes confirmed the split. The kick fell from 187 mV (3 um2 of cascode gate)
to 144, 110 and 105 mV at 1.5, 0.8 and 0.75 um2, which extrapolates to about
78 mV with no cascode at all, so the cascode held about 60% of the kick and
the source and the overlaps the rest. The cascode is now 3 um by 0.35 um
(W/L of 8.6, a third of the gate area). An operating-point run of a unit
against the stack puts its source at 0.115 V or more at ss_cold and its
current within 1.3% (tt), 0.6% (ss_cold) and 2.1% (ff_hot) of the stack's,
and the kick at tt fell to 117 mV. Shorter cascodes (0.25 um) were refused
because the unit's current rose 3.4% at ff_hot, close to the full-scale
limit.

The remaining kick is taken back by the kick replica of the bias block (see
"Kick replica matches the kick at tt only
----------------------------------------

The replica is a set of devices whose gates hang on the gate line while pd
or boost is high and whose sources and drains sit on the drivers' sleep
net, so their channels form exactly as the units' channels empty. Three
forms were tried in the kick bench on the schematic array (boost held for
20 clocks), read as the residue on the line 30 ns after release:

* long devices like the source (8 by 9.7 um by 4.3 um): 1.2 mV at tt,
  11 mV too much at ss_cold, 12 mV too little at ff_hot;
* long devices plus wide short ones like the cascode: about twice the
  needed charge, because the overlap of 576 um of short gate moves with the
  full sleep swing;
* short devices like the cascode alone (16 by 29 um by 0.35 um): 0.1 mV at
  tt, 9.7 mV too much at ss_cold, 11.9 mV too little at ff_hot.

Both device kinds give back at ff_hot only 0.84 times the charge they give
at tt, relative to the kick, so no mix of the two tracks the corners.

The drawn array moved the balance. The switch-gate lines couple to the gate
line, so on the extracted array the kick grows with vdd, and the short
replica of 29 um left 11.9 mV (tt), 2.6 mV (ss_cold) and 25.6 mV (ff_hot)
20 ns after release (kick bench, extracted array, 8 um attach switches).
Because the kick follows vdd, a MIM capacitor of 0.64 pF whose plate falls
with sleep was tried next. Its first run stopped at ff_hot with "timestep
too small" at the plate's edge, and a second run with 5 kohm in series with
the plate had not finished at any corner after 24 minutes, against 11
minutes for the replica, so it was dropped. The replica is now 16 devices of
34.4 um by 0.35 um, which puts the expected residue near +12 mV at ff_hot and
-12 mV at ss_cold, and its attach switches are 2 um wide, so that their own
channel charge moves the line less when boost ends. The sign-off run gives
its figures.

The replica's own edge leads the drivers' release by the drivers' delay, so
the line first dips for about a nanosecond before the kick arrives. No unit
conducts yet at that time, so the output does not see it, but kick_mv
(the largest excursion within 50 ns) reads that dip.

Unmute step cancelled by the inverted mute
------------------------------------------

At unmute each unit's common-source node falls as its current leaves the
switch pair for one switch, and the cascodes pull the line down by 3.4 mV
(ss_cold), 4.15 mV (tt) and 4.65 mV (ff_hot), which then took 116 to
171 ns to recover (kick bench, schematic array). A 3.4 um by 3.4 um MIM
capacitor from the inverted mute to the line cancelled that on the
schematic, but on the extracted array the falling switch-gate lines add
their own coupling, and the step was -6.8 mV at ff_hot with that capacitor
and +2.6 mV with 7.3 um by 7.3 um (read 2 ns after the mute edge, whose own
spike lasts under a nanosecond). The capacitor is now 6.1 um by 6.1 um,
interpolated between those runs, and its charge scales with vdd as the
coupling does. The sequencer raises ready 24 clocks after unmute, so that
the residue of that step and the replica's attach switch opening at the end
of boost are inside the band before ready.

Power-down bench stalls with the kick replica
---------------------------------------------

In the first CI run with the kick replica the pd bench at ff_hot did not
finish within its 40 minutes. Its operating point, found by source
stepping, gives 1.92 uA for each copy, but the 200 ns transient that
follows advanced at about 40 s a nanosecond, where the first landing's whole
bench took 335 s. Pilots of 10 ns at ff_hot (extracted array) finished in
about 4.5 minutes without the replica and its attach switches (1.943 uA)
and in about 13 minutes with them (1.946 uA, without the unmute inverter),
so the replica is what slows the transient, and with the unmute inverter
as well a 10 ns run had not finished after 22 minutes.

Two more pilots at ff_hot found where the time goes. With the flip-flop
states given as nodesets instead of initial conditions, the operating point
converges by gmin stepping in 73 s (1.9445 uA and 1.9434 uA for the two
copies). A 10 ns transient from that point took 278 s for 117 time points,
because every point needed about 26 Newton iterations, and its average was
the same current to four digits. The transient is slow at every point, not
stalled at one event, and it adds nothing to a current that is static with
the clock stopped. The bench therefore reads the operating point, with the
flip-flop states as nodesets and the rail check of every latch kept.

With KLU that operating point failed in the planted fault (the tap-11
driver left out of power-down): gmin stepping, source stepping and the
transient fallback all gave up, so the fault was caught only because the row
had no figure. The sparse solver converges there (35.88 uA) and on the
intact circuit (1.9445 uA, the same as KLU), so the pd bench selects it. At
ss_cold the sparse solver's operating point is a metastable one, with 92
latch nodes at 0.539 V and 169.6 uA through them, which the rail check
rejects. Nodesets on the master latches as well did not change that. At
the crossings the sparse solver gives 1.617 uA at ff_hot_1v08, 0.058 uA at
sf and 0.037 uA at tt, the same metastable point at ss_cold_bcs, and no
answer within 15 minutes at fs and ss_cold_1v32. KLU failed at all of those.
The row is set at ff_hot alone, so this stays with the crossed corners.

With the load header the intact circuit and the planted driver fault both
converge under KLU at ff_hot, with the same figures as under the sparse
solver (1.677 and 1.697 uA), in 103 s and 248 s against 340 s and about
7 minutes in the CI run of revision 869ba02. The bench therefore runs with
KLU again, like every other bench.

The stream bench of the same CI run stopped in its post script, because
settle_cycles of 24 made its sequencer ready 115.8 ns after the start,
after its power record began at 62.5 ns. The record now starts at period
40.

Slow tail of the impulse response
---------------------------------

The first landing's impulse response held 0.64 to 0.86 mV in periods 23 to
27 at tt (schematic, first cascode), decaying with about 80 ns. That decay
is the gate line's own time constant (81 ns at tt in the kick bench), which
points at the line: every switching unit's common-source node couples
through its cascode onto the line, and the line returns with the stack. On
the schematic of the shorter cascode the crossed corners gave 0.28 to
1.53 mV (revision 0af48e1). On the extracted array the CI run of revision
a0912c3 gives 0.008 mV (tt), 0.105 mV (ss_cold) and 0.123 mV (ff_hot),
about 0.2% of the response's peak period. Whether the tail follows the code
was not measured: no run with another background code was made. By the
same reasoning it would, because the line's displacement follows the number
of transitions and the output sees it in proportion to the code's
imbalance. The impulse bench keeps printing ``tail_mv``.

Layout builds in parallel collide
---------------------------------

Three copies of the project built their layouts at the same moment, and one
stopped inside the kit's PCell library, which writes and removes one fixed
file under /tmp. The Makefile builds the layout once, and the crossed-corner
runs start only after it.

Power-down leakage of the array exceeds its budget
--------------------------------------------------

In power-down the gate line stays at its operating voltage, so every
unit's source and cascode conduct and hold the common-source node at
vss. Each of the 384 off switches then has the whole rail across it
through its load, and together they leaked 0.33 uA at ff_hot against a
budget of 0.15 uA. The 2 uA limit of the whole IP is judged by the ``pd``
bench.

The figures below are schematic block runs of the leak bench
(``signoff sim signoff/ventap.toml leak --corner CORNER --schematic``),
which holds the drivers, bias, array and loads without the delay line. It
reads the array's leakage as the current that the two loads carry in
power-down, and the full-scale current with every tap at one.

.. list-table::
   :header-rows: 1

   * - Switches and load
     - Array leakage, ff_hot
     - Array leakage, tt
     - Full scale, tt / ss_cold / ff_hot
   * - 0.5 um by 0.13 um, loads to vdd (before)
     - 0.330 uA
     - 4.2 nA
     - 306.10 / 297.41 / 309.20 uA
   * - 0.2 um by 0.13 um
     - 0.163 uA
     - 1.4 nA
     - 304.66 / 294.46 / 308.55 uA
   * - 0.5 um by 0.18 um
     - 0.790 uA
     - 9.1 nA
     - 307.38 / 299.68 / 309.76 uA
   * - 0.5 um by 0.25 um
     - 1.540 uA
     - 18.9 nA
     - 308.03 / 301.19 / 309.96 uA
   * - 0.5 um by 0.13 um, shared header off in power-down (kept)
     - 0.063 uA
     - 0.9 nA
     - 306.05 / 297.35 / 309.15 uA

The narrower switch still misses the budget. It needs 42 mV more
gate-source voltage at the unit current at tt (49 mV at ss_cold), which
lowers the common-source node by as much and takes 1% of full scale at
ss_cold. Its on-resistance with the gate at vdd doubles (1.49 to
3.15 kohm at tt), and the impedance that it presents to the common-source
node at the unit current rises from 30.5 to 38.4 kohm. Its smaller gate
capacitance lowers the common-source step, which fell from 84 to 50 mV at
tt in a transient of the same block with tap 11 toggling alone.

Longer switches leak more, which confirms the reverse short-channel
behaviour of the lv nmos. The threshold is highest at the minimum length
and falls with length, so switches 0.5 um and 1 um long leaked 2.73 and
2.62 uA. They would also load every gate line with 1.4 to 1.9 times the
switch gate capacitance.

The fix is a pmos header (120 um by 0.25 um in 24 fingers) between vdd
and both loads, gated by ``pd``. In power-down both outputs fall to
39 mV at ff_hot, so the switches lose their drain voltage, and the
header's own leakage sets the current (63.2 nA with the whole rail across
it at ff_hot, 1.0 nA at tt). The block's rail current in power-down fell
from 0.502 to 0.234 uA at ff_hot, and the ``pd`` bench of the whole IP
(extracted array) gives 1.677 uA at ff_hot against 1.945 uA before. Awake, the header always carries the
300 uA sum of the two sides, so it moves only the common mode, by 10.0 mV
at tt, 11.0 mV at ss_cold and 9.1 mV at ff_hot. Full scale changes by
0.02% or less at every corner and the common-source node by under
3 mV. The gate
is ``pd`` rather than ``sleep``, because the kick replica is matched to
the edge of ``sleep`` and the header's gate adds up to 0.37 pF, and
because ``pd`` turns the loads on three clocks before the drivers release.
The outputs recover from near vss through about 1.5 kohm into 1 pF and
the array's 750 fF, a time constant of 2.7 ns, so they settle to 0.5%
about 15 ns after ``pd`` falls. In a transient of the same block at tt the
outputs then settled after the drivers' release as they did without the
header, within 5 mV 106 ns after ``pd`` fell against 105 ns, with the
same kick on the gate line.

Because the header cuts the supply of every unit in power-down, a driver
that leaves power-down no longer draws current there. With the planted
fault that wires the tap-11 driver's power-down input to vss, the ``pd``
bench gives 1.697 uA at ff_hot, under its 2 uA limit, so that fault is no
longer caught. It stays in the sign-off configuration as a listed miss.
The header is guarded instead by a row of the project's own, the leak
bench's array leakage at ff_hot against the 0.15 uA budget (0.0627 uA on the
extracted array, ``signoff sim`` of the merged header), and by a planted
fault that wires the header's gate to vss.

Series noise filter removed from the bias
-----------------------------------------

The plan's series RC filter on the gate line adds its own kT/C noise, about
27 uV rms at 85 C, nearly all of it in band, which is about 8 dB worse than
the mirror's own noise without a filter. The filter was removed. boost now
holds the kick replica on the line instead.

Device count sets the simulation cost
-------------------------------------

The kit's PSP model costs about 13 us a device evaluation here, so the whole
circuit costs far more per clock period than the plan assumed. The benches
cap the time step at 200 ps instead of tying it to the print step. The
array's extraction holds the 60 dummy units of the ring (300 devices, every
terminal on vss) and each cascode as two fingers, 1,260 devices against the
schematic's 768 active ones, and the benches simulate it as it is.

Array layout, first drawings
----------------------------

* The first LVS found 768 devices against 948. Dummies written as units
  with every port on vss keep their tail and common nodes as inner nets, so
  netgen kept them while the drawn dummies, shorted on every terminal, were
  dropped. The schematic's dummy is now its own subcircuit with every
  terminal on vss.
* DRC found 176 Metal3 and 176 Metal4 end-of-line faults (M3.c1, M4.c1),
  because the data tracks stopped 0.1 um past their end vias. They now run
  0.15 um past.
* The first extraction gave outn 2,525 fF against 688 fF for outp. The gate
  line ran 0.4 um beside outn only, and the units' transconductance
  multiplied that coupling through the bias. A vss column now flanks each
  output on both sides and the gate line moved outside them, which gave
  727 to 768 fF for the worse output over the corners.
* Taps 6 and 17 (seven units) ended up with unequal quadrants, because a
  tap's remainder pair landed on the same diagonal as its lone remainder.
  The pair now goes on the other diagonal.
* The array's configuration first had only an area row, which signoff
  refuses because no bench measures it, so its row is now the output
  capacitance from an ac bench of the array alone.
* The benches probe one tap-11 unit's common-source node, which the flat
  extraction names automatically. The layout labels that net cs11 on
  Metal1 text, and the impulse bench probes it under that name.

Operating point of a latch settles at mid-rail
----------------------------------------------

An operating point taken with the clock low found the delay line's slave
latches at their metastable point, with outp and outn equal, although nodesets
pointed at all ones. Initial conditions act only on a transient's own
operating point. The wake bench therefore takes its final value from the
last period of its own run, which goes on at least 200 ns past the last entry
into the band, instead of from a static operating point.

Tap currents: drift, then a stuck operating point
-------------------------------------------------

Reading the 25 tap states from one transient of 10 ns steps gave 41.42 dB
instead of 41.08 dB at tt, because each switch edge kicks the gate line and
10 ns is a tenth of its recovery time constant. Taking 25 true operating
points instead gave 41.08 dB, but one of the 30 mismatch seeds left an
operating point in gmin stepping for over an hour, and a dc sweep of a
select source stepped gmin at every point and was slower still. The bench
then held each state for 1 us, more than ten time constants, and read it at
its end: 41.08 dB at tt with no mismatch, in 3 minutes 40 seconds. States of
0.4 us read the same levels to within 2e-5 and the same stopband to 0.01 dB
on two mismatch seeds at tt, at 70% of the cost, so the bench now uses them.

Slow operating points of the whole circuit
------------------------------------------

Newton's method from the default starting point fails on the delay line's
latches, and gmin and source stepping then take about two minutes for one
copy of the circuit. Initial conditions on the slave nodes of every
flip-flop bring this down, so each bench sets them from the generated
stimulus files.

Common-source node moves more than 50 mV on an edge
---------------------------------------------------

On the extracted array the impulse bench gives 136.0 mV at tt and 122.3 mV
at ff_hot, against the plan's 50 mV (65.0 mV at tt on the schematic of the
first landing). Most of each gate line's capacitance couples to the lines
of the neighbouring taps (sp11 has 166 fF, 44 fF of it to sp10 and 44 fF to
sp12). When tap 11 changes, the falling line of tap 10 holds back the rising
sn11, whose 10-90% rise is about 560 ps against a 300 ps fall of sp11, so
the gates cross near 0.7 V and the node dips. On the other edge the line
that is held high is pushed to 1.28 to 1.31 V by the rising neighbours, and
the node rises with it. The node also sits about 33 mV higher while tap 11
holds a zero than while it holds a one (tt), and the figure counts that
level too.

Three driver changes were measured with the impulse bench on the extracted
array, in a branch of the design:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_hot
     - Stopband tt / ff_hot
   * - Pull-up 4.5 and header 8 times the stage (were 3 and 5.5), on a
       driver sized to its own line
     - 123.1 mV
     - 122.9 mV
     - 46.3 / 45.2 dB
   * - Every stage sized to its own line's extracted capacitance at twice
       the drive per fF
     - 104.6 mV
     - 104.3 mV
     - 45.6 / 44.5 dB
   * - Both
     - 118.6 mV
     - 120.1 mV
     - 44.7 / 44.0 dB

The second is the best. A stronger pull-up makes the node's rise the
larger excursion, so a higher crossing alone no longer helps, and three
times the drive gave 101.6 mV but only 44.1 dB of stopband at tt. The second
change is not in the design yet, because it doubles the drivers'
power-down headers and latch feet and its power-down current at ff_hot was
not measured. The budget needs the coupling between gate lines cut in the
array layout.

Tap skew on the extracted array
-------------------------------

Each driver's input loads its q line in proportion to the tap's units, so
large taps switch later. On the schematic array the skew bench gave 4.05 ps
rms at tt, 4.29 ps at ss_cold and 5.23 ps at ff_hot, and 6.30 ps median and
7.32 ps worst over ten mismatch seeds at tt, against the plan's 5 ps.
With the drawn array it gives 47.6 ps at tt and 34.8 ps at ff_hot, because
the tap lines range from 20 fF (sp3) to 203 fF (sn12) and the drivers were
sized by units alone. Three driver changes were measured, in a branch of the
design:

* each output stage sized to its own line's extracted capacitance plus
  1.3 fF a unit: 42.9 ps (tt) and 30.7 ps (ff_hot);
* the same at twice the drive: 22.5 ps and 16.5 ps;
* three times the drive, with dummy gates that give every q line the input
  load of the largest driver: 21.1 ps and 14.7 ps.

Without the dummy gates the large taps ran 30 to 44 ps late from their
q-line load. What remains follows the bench's alternating data through the
coupling between neighbouring lines, so no sizing of the drivers removes
it. None of the three is in the design yet, for the power-down reason given
under the common-source node. The stopband rows hold on the extracted array
with this skew.

Sign-off run over the CI's two hours
------------------------------------

The first whole sign-off run in CI did not finish within its 7200 s. The
wake bench was the long pole, for two reasons. Any XSPICE device (the bridges
and d_cosim of the sequencer) makes ngspice lower the time-step tolerance
trtol from 7 to 1 for the whole circuit, which cost 12.7 s a clock period
against 8.2 s with trtol at 7 (23-period pilots at tt, 3,283 against 1,991
time points). And the 1.5 us power-on lead-in without clock ran at the
300 ps step limit, about 4,800 time points for nothing that moves fast
(260 s at tt). The bench now sets ``xtrtol`` to 7, so its step control is
that of every other bench, and its step limit is 1 ns, which moved the
time points of a clocked 12-period pilot by 2% but lets the lead-in take
long steps. The taps bench was cut from 1 us to 0.4 us a state (see the
tap-current entry), which matters because its 30 seeds are dispatched
before the wake runs start.

The second whole run, with those fixes, still stopped at the wake bench's
110-minute limit at ss_cold, while tt and ff_hot took about 35 minutes.
A pilot of 4 clock periods at ss_cold with the sequencer in d_cosim spent
706 of its 768 s of transient in factoring the matrix, against 58 s without
d_cosim: the default sparse solver re-pivots on the tiny conductances of cold
off devices, and the event-driven part makes it reorder again and again. With
``.option klu`` the same pilot took the same 1,107 iterations and 351 time
points and factored in under a second, 30 s in all with its operating point.
At tt, KLU cut a 12-period impulse pilot from 103 s to 94 s with the same
iterations. Every bench now runs with KLU; no bench uses ``.noise``, which
KLU breaks.

CI over its time aims
---------------------

With the extracted array the clean-clone CI run took 77.6 minutes on 8
cores and 222.4 minutes of CPU, against aims of 45 and 200 minutes. The
stream bench alone ran 62.6 minutes, and the wake bench 27.6 to 32.4 minutes
a corner. Three changes were measured. The pd bench's static transient,
which hit its 40-minute limit, became an operating point of about 4 minutes.
A default wake_cycles of 64 would shorten every wake run, but at ss_cold it
leaves ready only 4.8 ns after the band, so the default stays 96. The taps
bench with a 100 ns step limit, or with states of 0.3 or 0.25 us, moved its
figure by at most 0.01 dB (one seed at tt) but saved no time that showed on a loaded
machine, so it was left as it is.

The stream bench sets the wall time, and it starts late. signoff dispatches
the runs in the order of the locked rows, so the three impulse runs and the
30 taps seeds take the cores first and the stream run began 8.5 minutes
into the spec check. Its 40 periods before the power record are not a
saving, because the error fit uses all 180 periods and only the power
record waits for ready. Pilots of 16 periods at tt (``rusage``) found the
cost per Newton iteration: 51.6 ms with the sequencer's gate netlist and
32.5 ms without it, at about 100 time points a period either way, so the
idle gate netlist costs more than half again as much as the rest of the
circuit. The plan keeps that netlist in the bench so that its leakage and
clock gate count in the power.

Whole runs of the decks of the CI run of revision 5e9e964 (extracted
array, before the load header), by hand with ngspice on one core each,
then measured the time-step control against the default (gear, trtol 7, -49.03 dB, 1.1428 mW, fitted delay
-1.094 ns, 14,114 time points):

.. list-table::
   :header-rows: 1

   * - Integration
     - Time points
     - Error
     - Power
     - Fitted delay
   * - gear, trtol 14
     - 11,596
     - -49.07 dB
     - 1.1444 mW
     - -1.099 ns
   * - trapezoidal, trtol 7
     - 11,160
     - -48.84 dB
     - 1.1473 mW
     - -1.166 ns
   * - trapezoidal, trtol 14
     - 9,527
     - -48.03 dB
     - 1.1492 mW
     - -1.685 ns

The trapezoidal runs move the error by up to 1 dB and the fitted delay by
up to 0.6 ns, so gear stays. The stream bench now sets trtol to 14, and
the wake bench sets ``xtrtol`` to 14: on the same decks, at tt and ss_cold its wake figures
stayed within 0.2 ns (0.4241 and 0.4119 us, ready margins 62.31 and
74.45 ns) with 15% fewer time points, and a step limit of 4 ns instead of
1 ns took 6 to 7% fewer iterations again with the same figures (0.4241 us
at tt, 0.4512 us at ff_hot, ready margins 62.30 and 35.19 ns). The taps
bench at trtol 14 took 10% fewer time points but only 3% less time (two seeds at tt), so it keeps the
default.

The clean-clone CI run of revision 869ba02, with these settings and the
load header, took 72.8 minutes and 213.1 minutes of CPU. The stream run took
53.0 minutes and the wake runs 23.1 to 25.7 minutes each, so both aims are
still missed, and the stream bench's gate netlist is the largest cost left.

With the model bench the clean-clone run of revision 431ba2f pinned to two
cores took 89.4 minutes and 165.5 minutes of CPU, against aims of 90 and
150. The model bench costs 11.1 to 12.3 minutes a corner and its planted
fault one more run at tt, and a third of each run is the transistor impulse,
which repeats the impulse bench's deck because no bench reads another's
results. The CPU aim stays open (``ci_time``).


Rise-fall asymmetry and neighbour-dependent timing
--------------------------------------------------

A least-squares fit of the stream bench showed a charge that every switching
unit costs whichever its direction, and the impulse response of an isolated
0 had 2.3 to 2.7% more area than twice the all-ones output. Two benches now
measure the cause. The ``transfer`` bench reads 14 settled codes, and the
``edge`` bench plays three repeating streams through the whole circuit but
the sequencer. The streams 0011 (neighbours still on every edge), 01
(neighbours switching against) and 0111 (one of each) hold one code
throughout, 0, 0 and 96 units, because the filter has zeros at fs/4 and
fs/2. The mean differential current over whole periods, less its static
value, is then the charge that the rising and falling units lose, and the
switch-gate crossings give each tap's share. One edge run took 3.3 CPU
minutes at tt on the extracted array of revision 259bc24, and 3.8 (ff_hot)
to 4.2 minutes (tt) on the shielded array with its resized drivers, with
other runs sharing the machine. A transfer run takes 1.1 minutes.

The static transfer is not the cause. ``inl_units`` is 0.024 at tt, 0.021
at ss_cold and 0.030 at ff_hot, against 0.9 unit if the impulse area were
all static (a static state, so the same on the schematic and the extracted
array). At tt on the drawn array of revision 259bc24 the edge bench
gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Still, code 0
     - Against, code 0
     - One of each, code 96
     - Pattern spread
   * - Schematic array
     - 0.0 ps
     - 0.0 ps
     - 39.9 ps
     - 9.3 ps
   * - Extracted array
     - 35.6 ps
     - 61.3 ps
     - 75.3 ps
     - 122.8 ps
   * - Extracted, reltol 1e-4 and a 20 ps step limit
     - 35.1 ps
     - 59.4 ps
     - 75.3 ps
     - 123.7 ps

The first three columns are the charge asymmetry, rise less fall delay from
the clock edge to the output current, as a mean over the units. Tighter
tolerances move none of them by more than 2 ps, so they are not a numerical
charge error. At code 0 the schematic is exactly symmetric, so the 36 to
61 ps there come from the drawing, and their growth from still to against
neighbours shows the coupling between taps' lines. The sp and sn lines are
unlike (sp11 166.4 fF and sn11 173.3 fF, sp12 189.8 fF and sn12 202.8 fF,
and 7.2 fF from sp11 to the gate line against 4.0 fF from sn11), and 125 fF
of sp11's 166 fF and 142 fF of sn11's 173 fF couple to other taps' lines.

The term at code 96 grows with the level difference between the outputs
and is the cells' own. Schematic block runs with one change each, against
39.9 ps:

* outputs 0.2 V higher (loads fed from an ideal vdd + 0.2 V): 31.8 ps, so
  the on switch's headroom gives about 8 ps;
* switch-gate high level 0.15 V lower (output stages fed from an ideal
  vdd - 0.15 V): 34.6 ps;
* driver pull-down as strong as the pull-up (2.5 times the stage): 39.9 ps,
  so the drivers' unequal edges give nothing (pattern spread 5.8 ps);
* an ideal 100 pF on the gate line: 41.1 ps, so the gate line does not
  carry it;
* switches 0.2 um wide instead of 0.5 um: 27.2 ps.

Only the switch width moves it much, which points at the switches' own
channel charge, whose share to the drain follows the drain voltage, rather
than at their headroom. The common-source dip is common to both edges and
cancels at code 0 on the schematic.

Three changes were made to the drawn array and the drivers, each measured
with the edge bench at tt on the extracted array:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst tap at code 0 (still / against)
     - Code 96
     - Pattern spread
   * - vss shields in the array, metal3 between the sp tracks and metal4
       between the sn tracks over each sp track (revision e1b338d)
     - 27.0 / 27.4 ps
     - 95.0 ps
     - 94.3 ps
   * - Each driver's two output stages sized to their own line's extracted
       capacitance (revision f2fc420)
     - 21.2 / 27.9 ps
     - 76.2 ps
     - 49.5 ps
   * - vss between the vertical trunks, the track shields carried out to the
       trunks (revision 3a82598), then the drivers sized again to these lines
       (revision e25cc6e)
     - 24.7 / 26.0 ps, then 20.9 / 22.3 ps
     - 77.8 ps, then 76.7 ps
     - 3.23 ps, then 2.89 ps

The track shields cut the coupling of sp11 to other taps' lines from 125 to
38 fF but doubled each line's capacitance (sp11 360 fF, sn11 375 fF), so
the drivers' edges slowed and the code-96 term grew. Sizing each output
stage to its own line (0.0105 of a stage per fF of wiring and 1.5 fF of
switch gate a unit, the latch following both stages) restored the edges.
The 38 fF left ran along the trunks, which sat side by side at 0.6 um, and
with vss between them the coupling of any line to other taps' lines is
6.4 fF or less (sp11 406 fF, sn11 420 fF). With all three the pattern
spread met its 3 ps row, the array grew from 141.4 um to 169.4 um wide and
its output capacitance stayed at 767.5 fF at tt. They were then taken back
for their power (see "Shielded data lines over the active-power limit"
below).

Two block runs on the schematic array were not adopted. A driver pull-down
as strong as the pull-up left the code-96 term at 39.9 ps. Switches 0.2 um
wide cut it to 27.2 ps, but they change the unit, so they need the layout
and the leak, pd and wake benches, which did not fit in this round.

The asymmetry stays above its 3 ps row at every corner, so that row is
open. Two parts are left. At code 0 every unit loses about 18 ps after its
gate crossing (rise and fall of the gates differ by 3.3 ps at most), which the schematic
does not show, so the drawn unit or output trees still differ between the
two sides. At code 96 the cells add about 40 ps, which appear only when
the outputs sit at different levels. A switching scheme that makes the number of
transitions a period independent of the data would turn both into an
offset, at the cost of a second switch pair and driver a tap, and it did
not fit in this round.

With all three changes (revision e25cc6e, extracted array, ``signoff sim``
of each bench at each corner), the rows and the figures that must stay met
read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Edge asymmetry
     - 3 ps
     - 76.7 ps
     - 71.2 ps
     - 81.1 ps
   * - Pattern spread
     - 3 ps
     - 2.89 ps
     - 2.92 ps
     - 1.98 ps
   * - Static INL (a static state)
     - 0.15 unit
     - 0.024
     - 0.021
     - 0.030
   * - Stopband
     - 40 dB
     - 44.06 dB
     - 44.08 dB
     - 43.57 dB
   * - Full-scale current
     - 285 to 315 uA
     - 306.05 uA
     - 297.35 uA
     - 309.15 uA
   * - Common-source step
     - 50 mV (budget)
     - 135.3 mV
     - 154.8 mV
     - 113.5 mV
   * - Array output capacitance
     - 850 fF
     - 767.5 fF
     - 738.6 fF
     - 779.1 fF

The pd bench gives 1.796 uA at ff_hot (1.677 uA before the drivers grew)
and the leak bench 0.063 uA. The wake bench at tt gives 0.452 us with ready
34.6 ns after the output's last entry into the band, against 67.7 ns in
the CI run of revision 869ba02; why the margin fell was not traced. The tap
skew at the switch gates fell from 47.6 ps rms (revision 1dce4fd) to
21.8 ps rms at tt. The pattern
spread meets its row by less than 0.1 ps at ss_cold, and the planted fault
that leaves out the metal4 shields raises it to 53.6 ps at tt.

Shielded data lines over the active-power limit
-----------------------------------------------

The stream bench on the shielded array with its resized drivers (``signoff
sim`` at tt, revision 1db780e with the stream bench that holds only the
clock-gate cell) drew 1.682 mW against the 1.5 mW limit of the
specification, where the unshielded array drew 1.144 mW. The shields put
each data line next to vss on both sides and above or below it at minimum
spacing, so the lines' wiring grew from about 3.3 pF to about 8 pF in all,
and each driver grew with its line. A data line is charged from vdd at
every rising edge of its tap, so that wiring alone costs about 0.4 mW at
the stream's transition density, and the drivers' own capacitance the rest.

The same run showed what the shields bought in the stream: the error
against the designed filter fell from -49.19 dB to -62.64 dB, the residual
of the fit with 30 free linear taps from 576 uV to 229 uV rms, and the
asymmetry that the stream's own fit reads from 40.75 ps to -10.16 ps.

Active power is a limit of the specification and the pattern spread a row
of the project's own, so the shields and the resized drivers were taken
back and the array is drawn as before. The pattern-spread and asymmetry
rows stay open with the figures of both drawings, and the planted fault
that drops the shields left with them. A drawing that shields the lines at
less cost, for example with wider spacing to the shields or with the data
tracks on the upper metals, is the next attempt. On the shielded array the
tap skew at the switch gates was 21.8 ps rms at tt, 28.3 ps at ss_cold and
18.3 ps at ff_hot without mismatch (``make skew-mismatch``, revision
1db780e), against 47.6, 75.4 and 34.8 ps on the unshielded one.

A switching scheme that makes the number of switch events a period
independent of the data (quad switching) was not tried. By first-order
reasoning it would turn a charge that every switch event costs into an
offset, but not the part at 96 units of code. That part appears only when
the outputs sit at different levels, as if the common-source node followed
the level of the output that its on switch feeds, so each data transition
moves that node's charge between the outputs with a sign set by the level
difference, whichever its direction. An event that keeps the unit on the same
output moves nothing, so the term stays with the data transitions. Smaller
switches (27.2 ps at 0.2 um on the schematic array) and less capacitance on
the common-source node act on it directly.
Run cost of the taps, stream and wake benches
---------------------------------------------

The clean-clone CI run of revision 259bc24 spent 195 minutes of simulation
CPU, and pinned to two cores it took 119 minutes against CI's 120. The taps,
stream and wake benches took 53, 53 and 73 of those CPU minutes. The runs
below are ``signoff sim`` of revision 3b8e391 and its changes (extracted
array), timed as user plus system CPU while up to three of them and other
work shared the 8 cores. Pilots ran ngspice by hand on decks that signoff had
written, with ``.option acct``.

The stream bench held the sequencer's whole gate netlist, although after
ready only its clock-gate cell switches. It now holds that cell alone
(``sg13g2_lgcp_1`` as transistors on the clock, its enable held low as after
ready, and the 23 flip-flop clock pins behind it as 64 fF). At tt:

.. list-table::
   :header-rows: 1

   * - Stream bench
     - CPU
     - Power
     - Error
     - Gain
     - Fitted delay
   * - gate netlist
     - 33.0 min
     - 1.14434 mW
     - -49.19 dB
     - 2.4772 mV a unit
     - -1.0510 ns
   * - clock-gate cell
     - 23.5 min
     - 1.14434 mW
     - -49.19 dB
     - 2.4772 mV a unit
     - -1.0563 ns

The rest of the gate netlist was measured once with the ``seq_idle`` bench
(``signoff sim benches/seq_idle.toml seq_idle --corner tt``), averaged over
clock periods 40 to 72. The whole netlist, released with wake_cycles of 0 and
ready at 115.8 ns, drew 2.980 uA, and the clock-gate cell alone, disabled,
drew 2.942 uA. The idle netlist therefore leaks 0.038 uA (0.05 uW), which
``power_mw`` no longer counts. The sequencer with the clamp and the power-up
recovery has 14 flip-flops instead of 23; with the pins at 0, now clamped to
64, it was ready at 366.1 ns, and averaged over periods 104 to 136 it drew
2.959 uA against 2.926 uA for the gate cell, a leak of 0.034 uA (the same
bench with its window moved, revision 62417b8). The stream run's rail current fell by 0.005 uA
of 953.6 uA.

The taps bench reads 25 static states from one transient. Three static
methods were tried on the decks of seeds 1 to 4 at tt, against the bench as
it was:

.. list-table::
   :header-rows: 1

   * - Method
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - CPU a seed
   * - transient, states of 0.4 us, 20 ns step limit (before)
     - 41.220 dB
     - 41.013 dB
     - 41.200 dB
     - 40.967 dB
     - 56 to 64 s
   * - 25 operating points, ``alter`` between states
     - 41.224 dB
     - 41.019 dB
     - 41.205 dB
     - 40.970 dB
     - 74 to 99 s
   * - one operating point, odd taps at one, currents of the on switches
     - 41.226 dB
     - 41.057 dB
     - 41.176 dB
     - 41.020 dB
     - 8 to 10 s
   * - transient with a 100 ns step limit (now)
     - 41.227 dB
     - 41.021 dB
     - 41.212 dB
     -
     - 55 to 69 s

Every operating point is found from scratch. Its first Newton iteration meets
a singular matrix at the noise node of an off switch, and dynamic gmin
stepping then takes 231 iterations, so 25 of them cost more than the
transient. A dc sweep of a select source, which starts each state from the
last, fell back to gmin stepping at 20 of its 24 changes (147 s), because
Newton's method met a singular matrix at a unit's common-source node. Moving
q before qb, so that no driver latch passes through its fold, in sweep steps
of a half and a quarter state, did the same (146 and 150 s), and with
``rshunt`` of 1e12 ohm it took 306 s.

One operating point reads the tap currents through ``@...[ids]`` of each
tap's on switches, found by their gates in the netlist. With odd taps at one
and even taps at zero, each side carries 96 units and both outputs sit near
0.95 V. In each tap-alone state that tap's output sits at 1.08 to 1.19 V,
and the unit currents differ by up to 0.2% between the two levels, so the
stopband moved by up to 0.05 dB. With every tap at zero, and the outputs at
0.70 V, seed 1 read 41.185 dB. Neither holds the figure to 0.02 dB, so the
bench stays a transient and takes the 100 ns step limit, which took 16% fewer
iterations (3,167 to 3,260 against 3,849). CPU time moves with the load of the
machine more than that: ``signoff sim`` of seeds 1 to 3 with the new limit
took 209 s while a wake run and other work shared the cores, against 225 s
for four seeds before. In the clean-clone CI run the 30 seeds would still
take about 45 CPU minutes, against an aim of 10.

The wake bench spends little of its time in the lead-in. Runs of its deck
stopped at the clock's start and 1 ns after release (tt) took 44.5 s and
92.6 s, so the 1.5 us lead-in with parsing and the operating point costs
about 45 s, the 8 clocked periods before release about 48 s, and the 0.7 us
after release the other 90% or more of a run, at about 6 s a clock period.
The lead-in cannot be much shorter. At tt the line is still 0.27 mV under its
value at 1.5 us after 1.0 us, which by the units' subthreshold slope is about
0.8% of their current, more than the output's 0.5% band. Two cuts were kept. A step limit of 40 ns instead of 4 ns
takes the lead-in from 416 to 84 time points (44.5 to 28.6 s in the run
stopped at the clock's start), and the line at its end moves by 2 uV. The
clock now starts three periods before release instead of eight. The post
script fails when the line moves more than 50 uV in the 200 ns before the
clock starts (``lead_in_drift_uv``). A first form of that check, which ended
its window at release, also caught the clock's first edges, which move the
line by about 0.24 mV.

.. list-table::
   :header-rows: 1

   * - Wake bench
     - CPU
     - time_us
     - ready_margin_ns
     - line_settled_us
     - lead_in_drift_uv
   * - tt, before
     - 17.3 min
     - 0.4187
     - 67.68
     - 0.4260
     - -22.98
   * - tt, after
     - 15.9 min
     - 0.4187
     - 67.68
     - 0.4260
     - -17.57
   * - ss_cold, after
     - 16.8 min
     - 0.4119
     - 74.46
     - 0.3942
     - -4.53

unmute_us, ready_us and final_mv are the same before and after at tt
(0.3926 us, 0.4863 us, -477.367 mV). The ss_cold figures match the clean-clone
CI run's (0.412 us, 74.5 ns, 0.394 us). The post script of these three runs
still held the first form of the check, so their figures come from the final
post script run again on their waveforms, with the clock's start (1.5 us)
added to their ``wake_final.txt`` by hand. A run of the final deck and post
script at tt then gave the same figures and -17.57 uV in 956 s of CPU.

With these changes the three benches cost, in the same conditions:

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - ``taps``, tt, 30 seeds
     - 28 min (four seeds took 225 s)
     - about 24 min (16% fewer iterations)
   * - ``stream``, tt
     - 33.0 min
     - 23.5 min
   * - ``wake``, one corner (tt)
     - 17.3 min
     - 15.9 min

Scaled to the clean-clone CI run, whose runs took 1.3 to 1.8 times as long
while sharing the cores, the simulation CPU of CI falls from about 195 to
about 165 minutes, still above the aim of 120.

Run cost of the taps bench, second pass
---------------------------------------

The taps bench now holds each static state for 4 us instead of 0.4 us, with a
step limit of one state and ``.option trtol=100``. Only the end of each state
is read, when the gate line has settled for about 40 of its time constants, so
the truncation error of the steps after an edge does not reach the reading.
The looser tolerance lets the step double from the edge to the state's end
with few rejected points. The post script fails when the transient stopped
before its stop time (``reached`` and ``stop`` in ``taps.txt``), because a
measure after an aborted transient keeps its last value.

The methods below ran on the decks of seeds 1 to 4 at tt (``signoff sim
signoff/ventap.toml taps --corner tt --samples 4 -j 2``, whose samples 1 to 4
run ``.option seed=1`` to ``seed=4``) with the present array, or by hand on the
deck of seed 1 with ``.option acct``. CPU is user time while other benches
loaded the 8 cores. The levels are operating points, so they are the same on
the schematic and the extracted array.

.. list-table::
   :header-rows: 1

   * - Method
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - CPU a seed
   * - 0.4 us states, 1 ns edges, 100 ns step limit (before)
     - 41.2215 dB
     - 41.0143 dB
     - 41.2034 dB
     - 40.9641 dB
     - 73 s (84 s by hand)
   * - 0.4 us states, 20 ns edges
     - 41.2198 dB
     -
     -
     -
     - 160 s
   * - 4 us states, step limit 4 us
     - 41.2259 dB
     -
     -
     -
     - 67 s
   * - 4 us states, step limit 4 us, trtol of 100 (now)
     - 41.2244 dB
     - 41.0175 dB
     - 41.2066 dB
     - 40.9705 dB
     - 41.5 s
   * - as now, trtol of 1000
     - 41.2260 dB
     -
     -
     -
     - 41 s
   * - as now, 10 ns edges
     - stopped at 20 us
     -
     -
     -
     -
   * - 25 operating points, ``alter``, ``rshunt`` of 1e12 ohm
     - 41.2232 dB
     -
     -
     -
     - 137 s

Slower edges doubled the cost, because the drivers' latches then switch over
many small steps. A trtol of 1000 saved 10% of the iterations against 100 but
no CPU in that run, and was not kept. The run with 10 ns edges and a trtol of
100 stopped with a timestep too small at 20 us, so edges stay at 1 ns.
``rshunt`` did not spare the operating points their gmin stepping, and one of
them met a singular matrix at an internal node of a load resistor.

The run of seed 1 now takes 2,180 Newton iterations, 320 of them in the
initial operating point, against about 3,200 before, over 608 time points
(24 a state, 32 rejected). Parsing and subcircuit expansion take about 8 s
and the initial operating point about 5 s, so the transient is now less than
two thirds of a run. Scaled from the same load, 30 seeds take about 16 CPU
minutes on an idle machine, against 28 before, and miss the aim of 10. The
reading at 4 us is closer to the operating points (41.2232 dB on seed 1, within
3e-5 of the largest tap for every tap) than the reading at 0.4 us (1.8e-4).

Sequencer locked by its power-up state
--------------------------------------

pd was the sequencer's only reset, and its clock gate was enabled by the
inverted ready register. Flip-flops that powered up with ready and mute both
high stopped the clock at once, and the IP stayed muted with ready high until
pd was pulsed. The wake_cycles pins were used as given, so at 0 the replica
was never attached and above 240 ready came after 1 us.

The sequencer now clamps the pins to 64 to 128, decodes ready from the whole
awake state and runs its clock whenever that state does not hold, and any
state off a wake's path restarts the wake. The clamp and the consistency
check must come from the same parameters: with a clamp limit one above the
maximum, a loaded count fails the check and the wake restarts forever, which
the sequencer bench's case at the maximum plus one catches. In the bench
itself, declarations with initializers inside an initial block are set once
at time zero, so the first power-up loop ran one state 256 times until its
variables were assigned explicitly.

Replica gate drifting through a packet
--------------------------------------

The kick replica's gate floated for the whole packet. Over 1 ms with the
clock stopped it leaked toward ``sleep`` through its own oxide by 127 mV
(tt), 59 mV (ss_cold) and 220 mV (ff_hot), and pd shared that charge with the
line, which was 1.04, 1.53 and -4.04 mV off at a release 0.4 us later and
settled 45 ns later than after a short awake phase at ss_cold (release bench,
revision 0152edb). A minimum nmos driven by the inverted mute now ties the
gate to the line from unmute to power-down, which restores the short-awake
figures, and moved the wake at ss_cold by under 1 ns.

The kick bench could not give these figures. On the present circuit it does
not finish within its 60 minutes at tt or ff_hot, and its operating point
failed at ss_cold before the hold was added. The release bench runs the same
circuit as the kick bench's boosted copy in 1.2 to 1.9 CPU minutes a corner,
because it takes the packet with a 2 us step limit and reruns the power-down
and the second release from the awake operating point with a 1 ns step limit,
the replica's gate held at the packet's end value while that point is found.
ngspice carries only six significant digits through ``$&`` substitutions, so
a stop time of 32.5 clocks ended 0.1 ps early; the density bench stops a
quarter clock past its last window.

Gain that follows the transition density
----------------------------------------

The density bench finds a gain that changes by -7,666 ppm (tt), +2,818 ppm
(ss_cold) and -18,501 ppm (ff_hot) per transition a clock between streams of
the same level, after the zero-level streams of the same densities are taken
off. Repeating the runs with every stream's complement gives -20,428 to
-28,644 ppm, so a term even in the level is mixed in; the part odd in the
level is -8,850 to -23,580 ppm. The gate line is not the cause, since its
settled level moves by only -17 to +74 uV per transition a clock. The term is
the charge per transition that grows with the output level, the same as the
edge bench's asymmetry at 96 units of code (the -3.8 uA per transition a
clock at zero level at tt is about 50 ps a transition). By the project's
modulator at -6 dBFS, -7,670 ppm alone gives 67.5 dB of SNDR in 1 MHz against
70 dB, which needs about 5,000 ppm or less. It waits for the asymmetry's
cure. Extrapolating the line's settling over 32 clocks failed once the
replica's gate was held, because the line then recovers with two time
constants; 64 clocks keep the extrapolation's spread within 16 ppm, except
992 ppm for the complement run at ss_cold.

The gain term was then weighed alone, which understated the cost. The same
bench's zero-level offset of -3.8 uA per transition a clock, added alone to the
designed filter's output of the project's stream, gives 51.5 dB. The model now
carries the whole charge of a transition, q0 + qn·n + q1·y + q2·|y|, from the
delay-line patterns of the model bench, and prints the SNDR that each term
gives alone. On the extracted array that is 54.0 to 54.1 dB for q0, 55.5 to
61.4 dB for qn, 55.7 to 59.1 dB for q1 and 52.1 to 58.5 dB for q2, and 44.5 to
47.3 dB with every term and both noises together (``signoff sim`` of the model
bench at each corner).

Ready before the band at long wake_cycles
-----------------------------------------

The maximum wake_cycles was first set to 224, which keeps ready within 1 us.
A wake bench with a later stop (a scratch copy of the deck, revision 4c381a8,
extracted) showed ready 2.45 ns before the output's last entry into its band
at ff_hot, though 77.5 ns after it at ss_cold. The mute edge throws the line
to -13.4 mV for about 0.3 ns, and at ff_hot the line is still -0.66 mV off
when ready rises 94 ns after unmute. At short wake_cycles the positive residue
of the release is still on the line and partly offsets that step, so the
margin shrinks as wake_cycles grows (41.7 ns at 96, 9.25 ns at 128, 1.99 ns at
160) and then no longer depends on it. The maximum is now 128. A longer
settle_cycles, with a lower maximum to stay within 1 us, or a smaller unmute
step would widen the range.

The kick bench no longer finishes at the crossings either (``make crossed``
at 696e75f): it timed out after 60 minutes at sf, fs, ff_hot_1v08 and
ff_hot_wcs, where it took 4 to 13 minutes at 7414d61, and its operating point
failed on KLU at ss_cold_1v32 and ss_cold_bcs. The load header, which leaves
the outputs floating toward vss in power-down, is the likely cause and was not
confirmed.

The sequencer's count was first sized to the maximum, seven bits for 128.
With that gate netlist the pd bench's operating point fell back to a transient
at ff_hot (CI run of 540a17e), where the 8-bit netlist of the 224 maximum had
given 1.411 uA. The count is now eight bits, as wide as the pins, and the pd
bench gives 1.340 uA (``signoff sim ... pd --corner ff_hot`` on that netlist).
The pd bench's operating point stays fragile (the ``pd_ss_op`` entry).

Power-down operating point that follows the sequencer's netlist
---------------------------------------------------------------

The pd bench reads an operating point, and only the delay line's flip-flops
had nodesets. With the sequencer's count seven bits wide the operating point
fell back to a transient one at ff_hot (CI run of 540a17e), while the 8-bit
netlist converged. The sequencer's cells now get nodesets from their reset
state with the clock stopped low, written from the gate netlist by the
stimulus script, and the rail check covers those nodes too. Nodesets on the
latch nodes alone (master, slave and the clock gate's latch) were not enough:
on a copy of the tree with the 7-bit count the operating point still fell back
to a transient. With every state node of the cells (the reset-driven input
node, the slave's output inverter, the clock inverters and the clock gate's
NAND) the same copy found its true operating point, 1.3175 uA with every latch
on a rail, and the 8-bit netlist gives 1.3395 uA (``signoff sim ... pd
--corner ff_hot`` on the copy and on the tree, schematic; capacitance-only
extraction changes no operating point).

Kick bench past its time limit
------------------------------

The kick bench held two copies of the drivers, bias, array and loads, one with
boost and one without. On the circuit with the load header it did not finish
within its 60 minutes at tt or ff_hot, and its operating point failed at the
ss crossings, so its figures were three circuits old. It was removed. The wake
bench, which holds the whole circuit with the sequencer, now prints the line's
largest excursion in the 50 ns after the drivers' release (``kick_mv``) and the
line 20 ns after that release against its level just before it
(``kick_residue_mv``). At tt they are 64.99 mV and -4.08 mV (``signoff sim
signoff/ventap.toml wake --corner tt``, extracted array). The kick bench read
its residue 20 ns after the release of pd, 12.2 ns after the drivers', so its
-3.9 mV at tt (revision a0912c3) is not the same figure. The kick without
boost is no longer measured.
