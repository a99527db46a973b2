Design review
=============

The plan was reviewed against the specification before any circuit was
designed, by reading and arithmetic. Each finding below names the case that
failed, its severity, the fix that the plan or the circuit now carries, and
the run or test that covers it. Severity is *high* where a limit of the
specification would be missed, *medium* where a budget or a figure would be
wrong without a limit being missed, and *low* otherwise. A finding marked
*open* belongs to later work and is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - iref was the only current, so a boost copied from the gate line could
       not charge it faster than iref less the diode current. Unit current
       came within 0.5% only after 0.7 to 1.25 us at ss_cold.
     - high
     - The gate line stays biased through power-down from the reference,
       which costs the rail nothing, and the units stop at their switches.
       The line then recovers from the wake kick with the input stack's own
       time constant (81 to 108 ns in a block run of the array and bias,
       schematic).
     - ``wake`` bench at every corner, which also prints ``line_settled_us``
   * - R2
     - The wake budget was written in line voltage. 0.2% of line voltage is
       0.7 to 1.1% of unit current.
     - medium
     - The band is 0.5% of the period-averaged differential output, and the
       line is watched to 0.5 mV.
     - ``wake`` bench
   * - R3
     - Bias-line noise was modelled as additive, which reads 68.4 dB at
       all-ones and 83.6 dB at a balanced code.
     - high
     - open: the model applies bias-line noise as a gain multiplier.
     - ``model`` bench (not built)
   * - R4
     - The SNDR budget did not add up (quantizer 85.4 dB, not 95; stack gain
       noise; edge asymmetry).
     - high
     - open: budget rewritten in the plan; the model bench will check it.
     - ``model`` bench (not built)
   * - R5
     - An SNDR record that includes the muted start or an empty delay line
       reads 45 to 54 dB on a good design.
     - medium
     - The SNDR measure discards a lead-in, windows with Blackman-Harris and
       sums a fixed set of signal bins.
     - ``tests/test_spectra.py`` (known answer on a pure modulator stream)
   * - R6
     - A switch-gate crossing near 0.8 V drops the common-source node by
       0.37 V on an edge, a 1.4% charge error a transition.
     - high
     - The drivers cross the switch gates high. The common-source node's
       excursion is printed by the impulse bench.
     - ``impulse.cs_step_mv`` at every corner
   * - R7
     - Headroom was checked at the output instead of the common-source node.
     - high
     - The source runs near gm/Id of 10 and the cascode in weak inversion.
     - ``impulse.fullscale_ua`` at ss_cold
   * - R8
     - The power-down bench had no defined state: latches could sit at
       mid-rail or the operating point could fall back to a transient one.
     - high
     - Flip-flops are set by nodesets to all ones and all zeros, the clock
       is stopped, the operating point gives the current, the worst copy is
       printed, and the run fails on a fallback or a latch node more than
       10% of vdd from a rail.
     - ``pd`` bench
   * - R9
     - Muted units in power-down leak 1 to 2 uA through on switches.
     - high
     - In power-down the drivers pull both switch gates low, and a pmos
       header that feeds both loads turns off, so the off switches keep
       almost no drain voltage.
     - ``pd`` bench at ff_hot; ``leak`` bench at ff_hot (row
       ``array_leakage``, with a planted fault that leaves the header on)
   * - R10
     - wake_cycles edges were undefined (255 past 1 us, 0 wrapping to 256).
     - medium
     - Unmute comes wake_cycles + 4 clocks after release, 0 means no boost.
     - ``benches/seq.sh`` at 0, 1, 20, 64, 240 and 255, pd mid-boost and a
       late clock
   * - R11
     - d_cosim bridges at their defaults give 1.0 V outputs and 1 ns delays.
     - high
     - Bridges at vdd and vdd/2 with 1 ps delays, and the sequencer's
       outputs enter through kit buffer cells.
     - ``wake`` bench
   * - R12
     - CI time was a quarter of the real cost.
     - medium
     - Transients start from settled states set by initial conditions, and
       each bench's length follows the measured cost of a 20-period pilot:
       the stream plays 180 periods and the impulse 33.
     - run-time table of the README
   * - R13
     - The model could not see tap skew.
     - medium
     - open: the model takes one delay a tap.
     - ``model`` bench (not built)
   * - R14
     - Active power was under-budgeted.
     - medium
     - Budget 1.3 mW, and the sequencer gates its own clock once ready.
     - ``stream.power_mw``
   * - R15
     - The load pole at ff_hot is shorter than assumed.
     - low
     - The stopband budget starts from 43.5 dB at ff_hot.
     - ``impulse.stopband_db`` at ff_hot
   * - R16
     - A kind analog configuration cannot include the locked limits.
     - medium
     - open: the drawn array gets its own configuration.
     - not built
   * - R17
     - A sampled FIR of 192 symmetric integer units reaches only 38.6 dB.
     - high
     - The weights are designed against the held response (41.08 dB).
     - ``tests/test_coefficients.py``, ``impulse.stopband_db``
   * - R18
     - Switch gates crossing low would turn both NMOS switches off at an edge.
     - high
     - The driver's cross-coupled stage crosses low and its output inverters
       make the switch gates cross high.
     - ``impulse.cs_step_mv``
   * - R19
     - The two-branch Sooch variant needs more than 1.08 V.
     - high
     - The single-line form, all gates on one line, draws nothing from vdd.
     - ``impulse.fullscale_ua`` and ``wake`` at ss_cold

Second review
-------------

A second reading of the plan and the specification found four more cases.
Nothing was simulated for them before the circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The drivers are not clocked, so a difference between a flip-flop's
       rising and falling clock-to-output delay widens every 1. 10 ps at
       ss_cold gives about 65 dB of SNDR, while the model would see only
       the driver and unit.
     - high
     - The flip-flop takes q and qb from its two slave nodes through equal
       inverters, so no inverter lies between them. Measuring the asymmetry
       from the clock edge to the output current, at every corner, is open
       with the model bench.
     - ``model`` bench (not built)
   * - S2
     - The bias filter's resistor adds kT/C noise on the 7 pF gate line,
       about -72 dBc in band, worse than the mirror's own -80 dBc.
     - high
     - The series filter was removed. The line settles with the input
       stack's own time constant, and boost only sets the time to unmute.
     - ``wake`` bench; the noise figure waits for the model bench
   * - S3
     - The common-source node follows the output, so the charge that an
       edge misplaces depends on the output level, which gives a third
       harmonic near -70 dBc that one fixed asymmetry cannot show.
     - medium
     - open: the model's edge error must depend on its output, from block
       runs at several output levels.
     - ``model`` bench (not built)
   * - S4
     - A wake_cycles of 64 unmutes while the gate line is still several
       millivolts off, so packets go out with the wrong gain.
     - high
     - closed: with the kick replica and ready 24 clocks after unmute, the
       ``wake`` bench at wake_cycles of 64 puts ready 4.8 to 78.2 ns after
       the output's last entry into the 0.5% band at the three corners, and
       at 48 ready comes 42.4 ns early at ss_cold. With the load header,
       64 at ss_cold gives 11.4 ns. The datasheet minimum is 64 and the
       default 96.
     - ``wake`` bench at the default (CI) and at 32, 48 and 64 (Ventap,
       Wake-up)

Review of the first landing
---------------------------

The circuit that landed first was read as a designer would read it, and the
revised wake-up plan was checked by reading and arithmetic for faults in the
wake-up path and its mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R20
     - boost drove a pin of the bias block with nothing behind it, so the
       line recovered on the input stack alone and ready rose 0.17 to 0.2 us
       before the output was within 0.5%.
     - high
     - The cascode is shorter (3 um by 0.35 um), which cut the kick from
       187 mV to 117 mV at tt. boost holds a kick replica on the line, whose
       channels form as the drivers leave power-down and take the kick's
       charge back. ready rises 24 clocks after unmute.
     - ``wake`` bench at every corner (``kick_mv``, ``kick_residue_mv`` and
       the ``ready_after_band`` row); the ``kick`` bench with and without
       boost covered it until it was removed (R40)
   * - R21
     - A sample of the line taken as pd falls races the drivers' release.
     - high
     - The sequencer now releases the drivers (its ``sleep`` output) on the
       clock that raises boost, two clocks after pd falls, and the replica
       hangs on the line from pd through boost, so no ordering rests on a
       gate delay. No sampled voltage is used. The ``kick`` bench shows a
       release 0.4 us after pd rose.
     - ``release`` bench (``rewake_settled`` and ``replica_on_line`` rows),
       which took over the ``kick`` bench's re-wake figures (R40), ``seq``
       bench (drivers released at edge 3)
   * - R22
     - A copy gated by a sampled voltage kicks its own hold node, and a
       branch taken off the line takes charge with it.
     - medium
     - No copy and no sampled voltage. The replica carries no current. Its
       attach switches open when boost ends, and the step that this leaves
       on the line is printed.
     - ``kick`` bench (``boost_end_step_mv``) until it was removed (R40);
       since then no bench prints the step alone, and the ``wake`` bench's
       ``line_settled_us`` includes it
   * - R23
     - A K-times branch cannot be both matched and fast.
     - medium
     - No branch. The replica's residue is set by how well its channel
       charge tracks the units' kick over the corners (see the design
       failures, "Kick replica matches the kick at tt only"), not by
       mismatch: its 16 devices have 193 um2 of gate, so their threshold
       spread (0.3 mV) moves its charge by about 0.3%.
     - ``wake`` bench at every corner (``kick_residue_mv``), after the
       ``kick`` bench (R40)
   * - R24
     - Unmute moved the line by -3.4 to -5.9 mV after boost had ended.
     - high
     - The inverted mute drives a 6.1 um by 6.1 um MIM capacitor onto the
       line, which puts back the unmute step's charge (it scales with vdd
       as the step does), and ready waits 24 clocks after unmute.
     - ``wake`` bench (``ready_margin_ns``), and the ``kick`` bench's
       ``unmute_step_mv`` until it was removed (R40)
   * - R25
     - The impulse response kept 0.64 to 0.86 mV in periods 23 to 27.
     - medium
     - The tail decays with the gate line's own time constant. On the
       extracted array it is 0.008 to 0.123 mV over the corners. Whether it
       follows the code is not measured (design failures, "Slow tail of the
       impulse response").
     - ``impulse`` bench (``tail_mv``) at every corner
   * - R26
     - The stream bench left the sequencer out of active power.
     - medium
     - The stream bench holds the sequencer's clock-gate cell on the same
       rail and clock, disabled as it is after ready. The rest of the gate
       netlist is static after ready and is not simulated there. Its
       leakage, 0.038 uA at tt, was measured once with the ``seq_idle``
       bench (design failures, "CI over its time aims").
     - ``stream`` bench (``power_mw``), ``seq_idle`` bench
   * - R27
     - CI was over its aim before the extracted array and the model joined.
     - medium
     - open: the wake bench runs 0.7 us past release instead of 1 us,
       because the wake now ends near 0.45 us, the skew bench, which has no
       row, runs outside CI, and the pd bench reads an operating point. The
       clean-clone CI run of revision 5e9e964 still took 77.6 minutes on 8
       cores and 222.4 minutes of CPU, against aims of 45 and 200.
     - CPU time printed by ``.ci/run`` at every landing

Review of the second landing
----------------------------

The drawn and extracted circuit was read as a designer would read it
(netlists, benches, the RTL and the waveforms of a clean-clone sign-off run
of revision 259bc24), and checked by reading and first-order arithmetic.
R34 and R35 come from that run's own times, and R36 from a least-squares fit
of its stream waveform.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R28
     - Half of a switch-gate line's capacitance couples to the neighbouring
       taps' lines (sp11: 44 fF to sp10 and 44 fF to sp12 of 166 fF), so a
       tap's crossing moves with its neighbours' data. The error is a
       product of neighbouring transitions and lands in band (about 72 dB
       of SNDR at 10 ps rms of spread).
     - high
     - open: a drawing with every data line boxed in by vss (Metal3
       between the sp tracks, Metal4 between the sn tracks over each sp
       track, Metal2 between the trunks) and each driver sized to its own
       extracted line cut the spread from 122.8 ps to 2.89 ps at tt, but
       its heavier lines raised active power to 1.682 mW against the
       1.5 mW limit, so it was taken back. A drawing that shields the lines
       at less capacitance is the next attempt.
     - ``model`` bench's edge runs (``pattern_spread`` row at every corner,
       open); the
       planted fault that drops the shields comes back with them
   * - R29
     - wake_cycles is not held to its honest range. At 0 the kick replica
       is never attached and ready rises on a kicked line, at 32 and 48
       ready came before the band, and at 241 and up unmute alone comes
       0.96 us or more after release.
     - high
     - done: the sequencer clamps the value that it uses to 64 to 128
       (``MIN_WAKE_CYCLES``, ``MAX_WAKE_CYCLES``), so ready comes at most
       158 clocks (0.617 us) after release. With the pins at 0 the wake
       bench at tt boosted for 64 clocks and raised ready 50.6 ns after the
       band (revision 9081b82). At ff_hot ready came 9.25 ns after the band
       at 128 and 2.45 ns before it at 224, because the unmute step outlasts
       the settle count once the release's residue has gone, so 224 was
       not kept.
     - sequencer bench: exact clamped edges at 0, 1, 63, 64, 65, 127, 128,
       129 and 255 (``seq``); ``wake`` at tt with the pins at 0, and at
       ff_hot at 128, 160 and 224
   * - R30
     - The replica's charge does not follow the supply as the units' kick
       does. The crossed runs left -16.4 mV (ss, 1.32 V, -20 C) and 11.1 mV
       (ff, 1.08 V, 85 C) 20 ns after release, and the wake bench never ran
       at a crossing.
     - medium
     - done: at 64 the wake bench left ready 74.8 ns (ss, 1.32 V, -20 C)
       and 79.0 ns (ff, 1.08 V, 85 C) after the band, so the minimum stays
       at 64, set by ss_cold (12.7 ns).
     - ``make crossed``, which runs the wake bench at ``MIN_WAKE_CYCLES``
       at those two crossings
   * - R31
     - The replica's gate (``held``, about 1.5 pF of thin oxide) floats for
       the whole packet, and gate tunnelling can move it by tens of mV over
       0.1 to 2 ms. The minimum power-down time was shown only after a
       0.32 us awake phase.
     - medium
     - done: over 1 ms it leaked by 59 to 220 mV and left the line 1.04,
       1.53 and -4.04 mV off at a release 0.4 us after pd. A minimum nmos
       driven by the inverted mute now ties it to the line from unmute to
       power-down, which restores the short-awake figures (0.21, 2.84 and
       -0.68 mV, within 0.5 mV after 207, 337 and 349 ns), so the minimum
       power-down time stays 0.4 us.
     - ``release`` bench with the rows ``rewake_settled`` and
       ``replica_on_line`` at every corner (CI)
   * - R32
     - The impulse tail (0.16 mV in periods 24 to 27 at ff_hot) says that
       the gate line moves with each transition, so the gain follows the
       transition density that the signal modulates.
     - medium
     - open: the gain does follow the density (``density_gain_ppm`` -7,666
       at tt, +2,818 at ss_cold, -18,501 at ff_hot), which costs the -6 dBFS
       tone 67.5 dB of SNDR at tt by estimate. The gate line is not the
       cause (it moves by under 0.1 mV per transition a clock); the charge
       per transition that grows with the output level is, the same term
       as R36, whose cure it waits for.
     - ``density`` bench at every corner, outside CI
   * - R33
     - pd is the sequencer's only reset and its clock gate is enabled by
       ``!ready``, so flip-flops that power up with ready and mute high
       gate the clock at once and the IP stays muted until pd is pulsed.
     - high
     - done: ready is decoded from the whole awake state, the clock runs
       whenever that state does not hold, any state off a wake's path
       restarts the wake, and mute is forced while the drivers sleep. The
       awake state itself cannot be told from a real one, so the datasheet
       requires pd high while vdd ramps and for 2 us after.
     - sequencer bench: 256 power-up states with pd low (``seq``, CI)
   * - R34
     - The clean-clone CI run of revision 259bc24 took 195 minutes of
       simulation CPU, and 119 minutes pinned to two cores against CI's
       120. The static tap-current bench spent about 53 CPU minutes in
       transients.
     - high
     - The stream bench holds only the sequencer's clock-gate cell (R35),
       the wake bench takes a 40 ns step limit in its lead-in and starts
       the clock three periods before release, and the taps bench reads
       states of 4 us with a one-state step limit and trtol 100 (about
       41 s of CPU a seed against 73 s). The clean-clone run of revision
       411d8a8 pinned to two cores took 56.6 minutes and 107.8 minutes of
       CPU.
     - CPU sum printed by ``.ci/run``, and the clean-clone run pinned to
       two cores (Run time)
   * - R35
     - The stream bench simulated the sequencer's whole gate netlist,
       idle after ready, at 60% of the cost of every Newton iteration.
     - medium
     - The stream bench holds the kit's clock-gate cell alone, disabled as
       after ready, with the same figures (33.0 against 23.5 CPU minutes at
       tt). The rest of the gate netlist leaks 0.038 uA at tt, measured
       once by the ``seq_idle`` bench.
     - ``stream`` bench before and after (Run time)
   * - R36
     - A fit of the tt stream run with 30 free linear taps leaves 576 uV
       rms, and a term in the count of switching units cuts it to 337 uV.
       Its coefficient is a rise-fall asymmetry of 24 to 38 ps from clock
       edge to output current against 2 ps, about 53 to 58 dB of SNDR
       against the 70 dB row. An isolated 0 in the impulse bench has 2.3
       to 2.7% more area than twice the all-ones output.
     - high
     - open: the edge bench measures the charge from clock edge to output
       current. At code 0 the schematic array gives 0.0 ps and the drawn
       array 21 to 26 ps on the worst tap, and at 96 units of code the cells
       add about 40 ps that grow with the level difference between the
       outputs. Three layout and driver changes (R28) cut the neighbour
       term but not the asymmetry, and were taken back for their power.
       The row stays in ``signoff/pending`` with its best figures (design failures, "Rise-fall asymmetry and
       neighbour-dependent timing").
     - ``model`` bench's edge runs (``edge_asymmetry`` row at every corner,
       open),
       ``stream`` bench (``transition_ps``), and its fit's unit tests
   * - R37
     - The static transfer was never measured. A cubic of about 1.2% at
       full scale would also give the impulse area's excess, and would put
       the third harmonic of a -6 dBFS tone near -62 dBc.
     - high
     - The ``transfer`` bench reads 14 settled codes. The largest
       departure from the line through the ends is 0.021 to 0.030 unit over
       the corners, so the impulse area's excess is dynamic (R36), not a
       static cubic.
     - ``transfer`` bench (``static_inl`` row at every corner)

Review of the third landing
---------------------------

The circuit of revision 86f18ac was run from clean clones, its edge, density
and stream figures were put through the project's own modulator and
``sndr_db`` one term at a time, and the linearity plan and the model were
checked by reading and arithmetic with the same modulator. R38 to R41 come
from the run and its figures, R42 to R46 from that check, and R47 from trials
of the density bench on the schematic array.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R38
     - The documents weighed only the gain term of the transition density
       (67.5 dB). The zero-level charge of -3.8 uA per transition a clock at
       tt, added alone to the designed filter's output of the project's
       stream, gives 51.5 dB.
     - high
     - The model carries the whole charge of a transition, q0 + qn·n +
       q1·y + q2·|y|, and prints the SNDR of each term alone at every
       corner; the open list, the datasheet and the design failures state
       each cost. The row stays open (44.5 to 47.3 dB), and its cure is the
       next work.
     - ``model`` bench (``sndr`` row at every corner, open), ``make
       model-check``
   * - R39
     - The pd bench's operating point followed an unrelated netlist change:
       with a 7-bit count it fell back to a transient at ff_hot, and CI
       failed.
     - medium
     - Every state node of the sequencer's cells gets a nodeset from its
       reset state, written from the gate netlist, and the rail check covers
       those nodes. On a copy with the 7-bit count the operating point is now
       found (1.3175 uA); nodesets on the latch nodes alone were not enough.
     - ``pd`` bench (``pd_current`` row), its stimulus tests
   * - R40
     - The kick bench ended by time-out at tt and ff_hot and failed its
       operating point at the ss crossings, so its figures were three
       circuits old.
     - low
     - The kick bench and its table were removed. The wake bench prints the
       line's excursion and its residue 20 ns after the drivers' release at
       every corner.
     - ``wake`` bench (``kick_mv``, ``kick_residue_mv``), ``make crossed``
   * - R41
     - The neighbours act through the charge of a transition (36 ps still,
       61 ps against, mean over the units at code 0, tt), which a model with
       one delay a tap cannot see; the pattern spread was priced by a white
       estimate instead.
     - high
     - The model carries a charge per switching neighbour, qn, read from the
       delay-line patterns with the neighbours still and against. The
       pattern spread, about 2 dB of SNDR at 123 ps, is not bought with
       active power.
     - ``model`` bench (``qn_ps``, ``sndr_qn_db``)
   * - R42
     - The plan's figures for each term alone each held the quantizer
       (83.2 dB), so the budget did not add up: with thermal noise and gain
       noise the budgeted terms give about 74 dB, not 80.
     - medium
     - The terms are budgeted together in the model, and every run prints
       the SNDR with no term, with each term alone and with each noise
       alone. The stretch row of 80 dB is out of reach unless the noise
       reaches 88 dB.
     - ``model`` bench (``sndr_*_db``), ``sndr_stretch`` printed
   * - R43
     - A model with q0 + q1·y fitted on one polarity of the level pattern
       prints 77 dB at ss_cold where the two measured parts give 52.4 dB.
     - high
     - q2·|y| is in the model, and the level pattern is played at +96 and at
       -96 units of code, so the odd and even parts separate.
     - ``model`` bench (``q1_ppm``, ``q2_ppm``), the extraction's test with
       a known even term
   * - R44
     - The density streams drive every tap with the same bits, so the
       neighbours switch in the same direction, a state that the delay line
       never makes.
     - medium
     - q0 and qn come from delay-line patterns (neighbours still and
       against); the density bench stays outside CI as a cross-check.
     - ``model`` bench
   * - R45
     - A longer switch lowers the lv nmos's threshold, so at the same W/L it
       needs 40 to 97 mV less Vgs and raises the common-source node toward a
       low output at ff.
     - medium
     - open: length only with the width that keeps Vgs, and the saturation
       inequality written for ff and ss_cold.
       The DC sweep of the on switch's margin comes with the cure of q1 and
       is on the open list (``switch_saturation``).
     - DC sweep of the on switch (not built)
   * - R46
     - A model bench that reran the density streams, the impulse, a release,
       the tap currents and the edge patterns at three corners would add 41
       to 49 CPU minutes to CI, beyond 150.
     - medium
     - The edge rows read the model bench's own edge runs, the edge bench is
       gone, the density bench stays outside CI, and the line's time
       constant comes from a small-signal run.
     - CPU sum that ``.ci/run`` prints (Run time)
   * - R47
     - On the schematic array the cells alone give q1 of -18,567 to
       -22,604 ppm; the budget of 2,000 ppm needs a tenth of today's
       charge on the common-source node times its tracking of the output.
     - high
     - open: less capacitance on the node first, and a cascode above each
       switch only if the symmetric drawing and the smaller node leave SNDR
       under its row.
     - ``model`` bench (``q1_ppm``, ``sndr_q1_db``), density bench in both
       polarities

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R48
     - At wake_cycles 64, ss transistors, best-case passives, 1.08 V, -20 C,
       ready rose before the output entered its band.
     - low
     - The datasheet says ready does not mark a settled output there.
     - no bench; sign-off runs wake_cycles 96
