Ventap datasheet
================

Ventap is a 1-bit semi-digital FIR DAC for the transmit baseband of a
wearable 2.4 GHz radio, on IHP SG13G2 with sg13_lv devices only. A 256 MHz
second-order delta-sigma stream passes a 24-tap delay line of static CMOS
flip-flops, and each tap's driver steers that tap's integer number of
1.5625 uA unit cells between two rppd loads. The summed differential current
is the filtered stream, 300 uA full scale a side. The filter is the DAC
itself, so mismatch only moves its response, and there is no amplifier to
settle after power-down. A small sequencer brings the IP out of power-down
and raises ``ready`` a set number of clocks after the release, by which the
output has settled at the default boost at every sign-off corner; "Wake-up"
names a case at the least boost where it has not.

.. image:: ventap_array.png

The unit array is drawn (192 units in 12 rows of 16 inside a ring of 60
dummies, 141.4 by 115.6 um). Each tap's units are spread by the
pseudo-double-centroid placement of "Scalable Digital-to-RF Processor for
Multi-standard and Multi-band Low Power Wireless Transmitter in 5 GHz and
60 GHz" (section 6.2.1). The sp lines run along the rows on Metal3 to trunks
on the left, the sn lines on Metal4 to trunks on the right, and outp and outn
are combs of Metal2 columns.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, one rail for the whole IP
   * - ``clk``
     - in
     - 256 MHz sample clock, CMOS levels; may stop in power-down
   * - ``din``
     - in
     - delta-sigma bit, sampled on the rising edge of ``clk``
   * - ``pd``
     - in
     - power-down, high; asserted asynchronously, its release is synchronized
       in the IP
   * - ``wake_cycles[7:0]``
     - in
     - boost length in clocks, static while ``pd`` is released; the
       sequencer clamps it to 64 to 128
   * - ``iref``
     - in
     - 10 uA reference current into the pin, from a source outside the IP
       rail
   * - ``outp``, ``outn``
     - out
     - differential output across the internal 1.56 kohm rppd loads to
       ``vdd``, for a next stage of about 1 pF a side; both fall toward
       ``vss`` while ``pd`` is high
   * - ``ready``
     - out
     - high W + 29 clocks after a release of ``pd`` ("Wake-up"); it counts
       clocks and does not watch the output, which at wake_cycles 64 has not
       always settled by then

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply and temperature
     - 1.08 to 1.32 V, -20 to 85 C
   * - Clock
     - 256 MHz
   * - Reference
     - 10 uA into ``iref``
   * - Load
     - about 1 pF a side
   * - wake_cycles
     - 96 by default; values below 64 boost for 64 clocks and values above
       128 for 128
   * - Time in power-down before a release
     - at least 0.4 us, after a packet of any length
   * - pd at power-up
     - high while vdd ramps, and for at least 2 us after vdd is within its
       range

Normal operation
----------------

Every clock edge shifts the stream one tap. Tap k carries w_k units, and each
unit sends its current to ``outp`` when the tap holds a one and to ``outn``
when it holds a zero. The switch gates of a tap cross high, so the two
switches of a unit are never off together. The output common mode is vdd
less about 0.235 V and does not move with data, because the sum of the
currents is constant. The tap weights are integers, symmetric and
non-negative, and sum to exactly 192:

    0 0 0 1 2 4 7 10 14 17 20 21 21 20 17 14 10 7 4 2 1 0 0 0

They are designed by integer linear programming against the response with
the DAC's hold, which reaches 41.08 dB over fs/8 to fs/2, where the best
sampled response of such weights reaches only 38.4 dB. The output pole of the
loads and the next stage adds its roll-off. The three outer taps at each end
get no units, so their flip-flops only add latency.

Wake-up
-------

While ``pd`` is high every driver holds both switch gates low, so no unit
conducts, and the bias keeps its gate line at the operating voltage from the
reference, which costs the rail nothing. ``pd`` also turns off the pmos
header that feeds both loads, so the outputs fall toward vss and the off
switches keep almost no drain voltage. The header turns on as ``pd`` falls,
and the outputs are back at the rail within about 15 ns.

The sequencer synchronizes the release in two clocks and then, on one clock
edge, releases the drivers and raises boost for W clocks, W being
``wake_cycles`` clamped to 64 to 128. The units' channels give their
power-down charge back to the gate line (the kick), and the bias block's
kick replica, held on the line while ``pd`` or boost is high, takes that
charge back as the drivers leave power-down. Two clocks after boost ends the
output is unmuted, and a small capacitor driven by the inverted mute puts
back the charge that the unmute edge takes from the line. ``ready`` rises 24
clocks (settle_cycles) after unmute, and the sequencer then gates its own
clock.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks after the release of pd
   * - drivers released, boost rises
     - 3
   * - boost falls
     - W + 3
   * - unmute
     - W + 5
   * - ready rises
     - W + 29

Each count has one clock of uncertainty from the synchronizer. At the default
of 96, unmute comes 0.39 us and ready 0.49 us after release, and ready never
comes later than 158 clocks (0.617 us) after release. Data before ``ready``
leaves the output muted or still settling, so a packet starts no earlier than
``ready``. At the default of 96 the output was within its band before
``ready`` at every sign-off corner ("Electrical characteristics"). ``pd`` may
rise at any time, boost included.

The least wake_cycles of 64 is set at ss_cold, where the gate line itself sets
the wake (it comes within 0.5 mV only 0.32 to 0.35 us after release whatever
the boost), so a shorter boost lets ready rise before the output has settled.
At wake_cycles 64, slow transistors with best-case passives at 1.08 V and
-20 C raised ready before the output was within 0.5% of its final value, so
there ready does not mark a settled output. The default of 96 was not run at
that crossing. The greatest, 128, is set at ff_hot, where the unmute edge
throws the line to -13.4 mV for a moment, and at long wake_cycles the line is
still -0.66 mV off when ready rises. The wake bench with the least
wake_cycles at the two crossings where the kick replica follows the supply
least well is in "Crossed corners".

.. list-table:: Wake at wake_cycles below the default (``signoff sim`` on a
   copy of revision 4a8cb19 with the bench's ``wake_cycles`` changed, extracted
   array, before the load header; the row marked "header" is the same run at
   ss_cold on a copy of revision a829bf7; both figures as in "Electrical
   characteristics")
   :header-rows: 1

   * - wake_cycles
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 32
     - wake-up / ready after the band
     - 0.258 us / -21.9 ns
     - 0.327 us / -90.9 ns
     - 0.207 us / 29.1 ns
   * - 48
     - wake-up / ready after the band
     - 0.289 us / 9.9 ns
     - 0.341 us / -42.4 ns
     - 0.218 us / 80.8 ns
   * - 64
     - wake-up / ready after the band
     - 0.328 us / 33.3 ns
     - 0.357 us / 4.8 ns
     - 0.283 us / 78.2 ns
   * - 64, header
     - wake-up / ready after the band
     -
     - 0.350 us / 11.4 ns
     -

With the replica's gate held on the line while unmuted, the same bench at
ss_cold gave 0.349 us / 12.7 ns at 64 (revision 8e82761, extracted). Values
between 48 and 64 were not run. At ff_hot, a scratch copy of the deck ending
0.9 to 1.25 us after release (revision 4c381a8, before the replica's hold,
extracted) put ready 9.25 ns after the band at 128, 1.99 ns at 160 and
2.45 ns before it at 224.

Power-up
--------

``pd`` is the sequencer's only reset, so its flip-flops may power up in any
state while ``pd`` is low. ``ready`` is decoded from the whole awake state,
and the clock gate runs whenever that state does not hold. Any other state
that no wake passes through is sent back to the start of a wake on the next
clock, and mute is forced high while the drivers sleep. The awake state
itself, and a wake already under way, cannot be told from a real one, so
``pd`` must be high while vdd ramps and stay high until vdd is within its
range and at least 2 us have passed, the time that the wake bench's lead-in
shows for the gate line to come up from 0 V with ``pd`` high. The clock may
run or be stopped meanwhile.

A release after a long packet
-----------------------------

While the IP is awake a minimum nmos ties the kick replica's gate to the line
from unmute to the next power-down. Left floating, the gate leaked toward
``sleep`` through its own oxide by 59 to 220 mV over a 1 ms packet, and
``pd`` then shared that charge with the line. The release bench runs a wake,
a 1 ms packet with the clock stopped, the shortest power-down time of 0.4 us
and a second release:

.. list-table:: Line at the second release / within 0.5 mV after it
   (``signoff sim signoff/ventap.toml release --corner CORNER`` at revisions
   0152edb, floating, and 8e82761, held, extracted array)
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - after 1 ms, gate floating
     - -1.04 mV / 239 ns
     - 1.53 mV / 383 ns
     - -4.04 mV / 296 ns
   * - after 1 ms, gate held while unmuted
     - 0.21 mV / 207 ns
     - 2.84 mV / 337 ns
     - -0.68 mV / 349 ns

The rows ``rewake_settled`` and ``replica_on_line`` hold this at ss_cold and
ff_hot in every sign-off run.

Electrical characteristics
--------------------------

.. list-table:: Characteristics (CI run of revision 431ba2f, pinned to two cores; "extracted"
   means the extracted array with schematic drivers, bias, delay line and loads)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Stopband, fs/8 to fs/2, whole circuit
     - 40 dB min
     - 45.22 dB
     - 45.85 dB
     - 44.45 dB
     - CI run, ``impulse``, extracted
   * - Full-scale current a side
     - 285 to 315 uA
     - 306.03 uA
     - 297.35 uA
     - 309.08 uA
     - CI run, ``impulse``, extracted
   * - Wake-up, release until the output is within 0.5% of its value 0.7 us
       after release, both averaged over one clock period, wake_cycles 96
     - 1 us max (0.5 us stretch)
     - 0.415 us
     - 0.411 us
     - 0.415 us
     - CI run, ``wake``, extracted
   * - Ready after the output's last entry into that band
     - 0 ns min
     - 71.7 ns
     - 75.2 ns
     - 71.0 ns
     - CI run, ``wake``, extracted
   * - Gate line, release until within 0.5 mV of its value 0.7 us after
       release
     -
     - 0.420 us
     - 0.394 us
     - 0.439 us
     - CI run, ``wake``, extracted
   * - Gate-line kick, 50 ns after the drivers' release / residue at 20 ns
     -
     - 65.0 / -4.1 mV
     - 51.8 / -4.9 mV
     - 86.7 / 7.1 mV
     - CI run, ``wake``, extracted
   * - Power-down current, worse of all ones and all zeros
     - 2 uA max
     -
     -
     - 1.340 uA
     - CI run, ``pd``
   * - Array leakage in power-down, both loads
     - 0.15 uA max
     -
     -
     - 0.063 uA
     - CI run, ``leak``
   * - Active power, -6 dBFS stream
     - 1.5 mW max
     - 1.144 mW
     -
     -
     - CI run, ``stream``, extracted
   * - Stream error against the designed filter, to fs/32
     - -40 dB max
     - -49.21 dB
     -
     -
     - CI run, ``stream``, extracted
   * - Static INL, worst code
     - 0.15 unit max
     - 0.024
     - 0.020
     - 0.030
     - CI run, ``transfer``
   * - Line within 0.5 mV after a release that follows a 1 ms packet
     - 400 ns max
     -
     - 337 ns
     - 349 ns
     - CI run, ``release``, extracted
   * - Kick replica's gate against the line after 1 ms
     - 2 mV max
     -
     - -0.049 mV
     - -0.010 mV
     - CI run, ``release``, extracted
   * - In-band SNDR, -6 dBFS tone, 1 MHz
     - 70 dB min (open)
     - 46.0 dB
     - 44.5 dB
     - 47.3 dB
     - CI run, ``model``, model with extracted-array terms
   * - Model against transistors, stopband
     - 2 dB max
     - 0.09 dB
     - 0.28 dB
     - 0.28 dB
     - CI run, ``model``
   * - Model's own stopband
     - 40 dB min (tt)
     - 45.31 dB
     - 45.57 dB
     - 44.72 dB
     - CI run, ``model``, model
   * - Rise-fall asymmetry, clock edge to output current
     - 3 ps max (open)
     - 74.7 ps
     - 77.4 ps
     - 85.3 ps
     - CI run, ``model`` edge runs, extracted
   * - Timing that follows the neighbours' data, worst tap
     - 3 ps max (open)
     - 122.8 ps
     - 199.0 ps
     - 89.0 ps
     - CI run, ``model`` edge runs, extracted
   * - Stopband from tap currents, worst of 30 seeds
     - 36 dB min
     - 39.78 dB
     -
     -
     - CI run, ``taps``
   * - Sequencer bench failures, unknowns
     - 0, 0
     - 0, 0
     -
     -
     - CI run, ``seq`` (Icarus, RTL inside the model)
   * - Sequencer routing and antenna violations
     - 0 max
     - 0
     -
     -
     - CI run, ``flow``
   * - Sequencer setup / hold slack, worst of slow and fast Liberty, 5% derate
     - 0 ns min
     - 0.676 / 0.129 ns
     -
     -
     - CI run, ``flow``

The static figures (power-down current, array leakage, static INL and the tap
currents) are the same on the schematic array, since capacitance moves no
operating point. Power-down is judged at ff_hot, where it is largest, and the
release after a long packet at ss_cold and ff_hot, where the line settles
slowest and the replica's gate leaks fastest. The sign-off run noted that an
operating point of the release bench converged only by ngspice's transient
fallback.

Transition terms and linearity
------------------------------

Each unit that switches leaves a charge in the differential output beyond
its ideal step, in the same sign whichever its direction, written q0 + qn·n +
q1·y + q2·|y|. Here n is the number of the tap's neighbours that switch at the
same edge (in a delay line always against it) and y is the differential
output level relative to full scale. A part with the same sign for both
directions adds an error proportional to the number of units that switch in
each clock, a nonlinear function of the stream that lands in band. The model
bench reads the four terms at its corner from delay-line patterns at code 0
(neighbours still, 0011, and against, 01) and at +96 and -96 units of code
(0111 and 1000), and the model then gives the SNDR of the -6 dBFS tone in
1 MHz with all of them and with each alone.

.. list-table:: Transition terms and the SNDR of the -6 dBFS tone in 1 MHz
   (model bench at each corner, extracted array)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - SNDR alone (tt / ss_cold / ff_hot)
   * - q0, ps of unit current
     - -35.7
     - -36.1
     - -35.5
     - 54.0 / 54.0 / 54.1 dB
   * - qn, ps a neighbour switching against
     - -12.9
     - -17.7
     - -8.9
     - 58.2 / 55.5 / 61.4 dB
   * - q1, ppm per transition a clock, odd in y
     - -22,171
     - -18,129
     - -27,012
     - 57.4 / 59.1 / 55.7 dB
   * - q2, ppm per transition a clock, even in y
     - +8,734
     - +12,279
     - +5,932
     - 55.1 / 52.1 / 58.5 dB
   * - additive noise, nA/sqrt(Hz), differential
     - 0.0085
     - 0.0082
     - 0.0089
     - 80.0 / 80.0 / 79.8 dB
   * - gate-line gain noise in 1 MHz
     - -79.1 dBc
     - -78.8 dBc
     - -79.3 dBc
     - 77.7 / 77.5 / 77.8 dB
   * - quantizer alone
     -
     -
     -
     - 84.0 dB
   * - every term and both noises
     -
     -
     -
     - 46.0 / 44.5 / 47.3 dB

A differential circuit whose two sides are alike makes only errors odd in
y, so q0, qn and q2 come from the drawn array, whose sp lines run on Metal3 to
the left and sn lines on Metal4 to the right (the schematic array gives 0.0 ps
at code 0). q1 is the cells' own: the common-source node of each unit follows
the output that its on switch feeds, so every transition moves that node's
charge between the outputs. The SNDR row is therefore not met, and the
datasheet's SNDR is the model's figure with the extracted array's terms. The
static transfer, by contrast, is straight: the output at 14 settled codes
departs from the line through its ends by at most 0.03 of a unit.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The model's noise is therefore an estimate from ``.noise`` at an
operating point, taken by the model bench at each corner: the additive
differential output noise at a balanced code, averaged from 1 kHz to 1 MHz
with its flicker part, and the gate line's noise as a relative gain noise, the
difference between the output noise at full scale and at the balanced code.
Noise that the clocked switches fold into the band is not in the estimate.

Crossed corners
---------------

Each block's shortest bench was also run once at the crossings that the
supply and temperature ranges allow beyond the three locked corners (sf and
fs, ss at 1.32 V and -20 C, ff at 1.08 V and 85 C, and transistors at one
extreme with passives at the other), outside the sign-off. The stopband
stayed at 43.8 to 46.6 dB and the full-scale current at 297.7 to 308.2 uA, and
the wake at the least wake_cycles of 64 left ready 74.8 ns (ss, 1.32 V, -20 C)
and 79.0 ns (ff, 1.08 V, 85 C) after the output's last entry into its band
(``make crossed MIN_WAKE_CYCLES=64`` at revision 696e75f, before the
sequencer's clamp and the replica's hold while unmuted, extracted array). The
table, with the runs that failed, is in "Crossed corners". The wake at
wake_cycles 64 with slow transistors and best-case passives at 1.08 V and
-20 C failed, as "Wake-up" says; ``make crossed`` does not run the wake at
that crossing.

Sign-off
--------

``signoff run signoff/ventap.toml`` judges every figure above against the
specification at tt, ss_cold (1.08 V, -20 C, passives worst case) and ff_hot
(1.32 V, 85 C, passives best case), and ``signoff run
signoff/ventap_array.toml`` checks the drawn array alone (DRC, LVS and its
output capacitance). Every bench that holds the array simulates its
capacitance-only extraction. Planted faults, each a patch applied to a copy,
check that the benches see a designer's slip (CI run of revision 431ba2f):

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
     - Result
   * - the lines of taps 7 and 8 swapped at the array's ports
     - ``model_stopband`` (the model's own stopband at tt)
     - caught: the model's stopband fell to 33.08 dB, and the model still agreed with the transistors' 32.09 dB
   * - ready decoded without the settled flag
     - ``sequencer_bench``
     - caught: 1,052 failures
   * - the load header left on in power-down
     - ``array_leakage``
     - caught: 0.330 uA against 0.15 uA
   * - every sp track's via placed on the next tap's trunk (layout)
     - LVS of the array
     - caught by the array's own configuration
   * - the tap-11 driver's power-down input tied to vss
     - ``pd_current``
     - open miss: 1.360 uA, under 2 uA, because the load header cuts every unit's supply in power-down

Curves
------

.. image:: frequency_response.png

The frequency response of the whole circuit at each corner, with the
extracted array, from the impulse bench's response to an isolated 0, against
the designed weights with their full-period hold. The grey band is the
stopband from fs/8 to fs/2 and the dashed line the specification's 40 dB.

.. image:: wake_tt.png

The wake-up at tt with all-ones input at the default wake_cycles of 96, from
the wake bench with the sequencer in d_cosim, with the gate line on the right.

.. image:: model_spectrum_tt.png

The model's output spectrum at tt for the -6 dBFS tone, 262,144 clocks after
the lead-in, with the parameters that the model bench extracted at tt.

.. image:: stopband_mismatch.png

The stopband from the tap currents at static operating points over the 30
fixed mismatch seeds at tt.

.. image:: static_transfer.png

The static transfer at each corner, the departure of the settled output from
the line through all zeros and all ones.

Every curve is drawn by ``make plots SPEC=FOLDER`` from the run folders of
one sign-off run, here the CI run of revision 431ba2f pinned to two cores; the
model's spectrum is played again from that run's parameters at tt. The
picture of the drawn array is made by ``make plot``.
