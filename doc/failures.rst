Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or
the reason it stands.

Gate-line kick at wake-up exceeds its budget
--------------------------------------------

In power-down every unit's source and cascode conduct with no drain voltage,
so their channels are fully inverted. When mute raises both switch gates the
channels give that charge back to the gate line, which jumps by 148 mV at
ss_cold, 185 mV at tt and 227 mV at ff_hot against a budget of 0.1 V
(block run of the array and bias with ideal gate drive, schematic). The line
needs 437 to 633 ns to come back within 0.5 mV. The plan's estimate of half
an overdrive was too low for these devices. In the whole circuit with the
sequencer (``wake`` bench of the clean-clone sign-off run of revision
3f437d9, schematic) the
line is within 0.5 mV 0.680 to 0.715 us after release, later than unmute at
0.518 us with the default wake_cycles of 128, so ready rises before the
output has settled. The wake row itself is met (0.686 to 0.696 us). No fix
yet; the lowest safe wake_cycles is listed as open.

Power-down leakage of the array exceeds its budget
--------------------------------------------------

The 384 off switches leak 0.33 uA at ff_hot against a budget of 0.15 uA
(block run, schematic). Longer switches leak more in this kit, because the
threshold falls with length, and a narrower switch (0.2 um, 0.16 uA) would
still miss. The 2 uA limit of the whole IP is judged by the ``pd`` bench.

Series noise filter removed from the bias
-----------------------------------------

The plan's series RC filter on the gate line adds its own kT/C noise, about
27 uV rms at 85 C, nearly all of it in band, which is about 8 dB worse than
the mirror's own noise without a filter. The filter was removed, so boost no
longer has a device to short, and no way was found for boost to speed the
line without moving its settled value. boost stays a pin of the bias block
with nothing behind it, and the sequencer's boost interval is only the
settling time before unmute.

Device count sets the simulation cost
-------------------------------------

The kit's PSP model costs about 13 us a device evaluation here, so the whole
circuit costs far more per clock period than the plan assumed. The dummy
ring, whose every terminal is on vss, was taken out of the simulated array
netlist (the layout still draws it), and the benches cap the time step at
200 ps instead of tying it to the print step.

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

The impulse bench prints the largest excursion of one tap-11 unit's
common-source node from its average: 65.0 mV at tt, 57.1 mV at ss_cold and
69.7 mV at ff_hot (sign-off run, schematic), against the plan's 50 mV. The
switch gates cross high, but not high enough to hold the node while the
current changes sides. No fix yet: a higher crossing needs a slower falling
edge or a faster rising one in the driver's output stage, and the edge
asymmetry that this causes is only measured once the model bench exists. The
stopband rows are met with this excursion.

Tap skew at ff_hot
------------------

Each driver's input loads its q line in proportion to the tap's units, so
large taps switch later. At ff_hot the systematic spread is 5.2 ps rms over
the 18 taps (3.3 ps weighted by units) against the plan's 5 ps (block run of
the whole delay line with the drivers and stand-in taps, schematic). Stronger
q buffers gave 3.2 ps rms but leaked 648 nA in power-down, over the 500 nA
share of the delay line and drivers. Not fixed yet: a wider long-channel q
buffer or a dummy load on the small taps' q lines are the candidates.

The skew bench holds the drivers with their real array loads and gives 4.05
ps rms at tt, 4.29 ps at ss_cold and 5.23 ps at ff_hot (schematic, revision
0ec01e8). Under the kit's mismatch at tt, 10 fixed seeds give 6.30 ps median
and 7.32 ps worst, and only one seed is within the 5 ps. Taking the random
part as the root-sum-square remainder, it is about 4.8 ps median and 6.1 ps
worst, so removing the systematic spread of the q-line loading alone would
not bring the worst seed within the budget. The seeds and corners are
listed in the tap-skew report ("Tap skew", sections "Systematic skew" and
"Mismatch").

Power-down bench fails its operating point at ss, 1.08 V, -20 C
--------------------------------------------------------------

With KLU, the pd bench's operating point fails at the locked ss_cold corner
and at the crossing ss_cold_bcs: gmin and source stepping fail, the
transient operating point stops with "timestep too small", and the run
gives no figure. The power-down row is set at ff_hot alone, so the sign-off
run never meets it. The same deck at ss_cold_bcs with the default sparse
solver converges by gmin stepping and gives 0.0016 uA with every latch on a
rail. With KLU and typical resistors the operating point still falls back to
a transient one, which the bench rejects, so the solver and not the resistor
corner is the trigger. KLU is set for every bench in the configuration's
spice options, so the pd bench keeps it, and the item stays open.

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
