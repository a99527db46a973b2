Run time
========

The kit's PSP model costs about 13 us a device evaluation here, so the cost
of a run is its device count times its Newton iterations. The whole circuit
holds about 2,300 transistors besides the sequencer, and the extracted array
adds 1,260 devices and about 6,200 capacitors where the schematic had 768
active devices. Every transient runs with KLU. A CI machine may have two
cores, so the simulation CPU of the whole of CI is held to at most 150
minutes, and the run pinned to two cores (``taskset -c 0,1 bash .ci/run``,
which signoff follows, since it counts the cores that it may use) to 90
minutes.

Sign-off run
------------

The clean-clone run of revision 431ba2f, ``taskset -c 0,1 bash .ci/run``
with an empty HOME and ``../shared`` beside it, took 89.4 minutes and
printed 164.5 minutes of user and 1.0 minutes of system CPU for all that it
ran (``times``). That is within the 90 minutes for two cores, but over the
150 minutes of CPU, which stays on the open list (``ci_time``). It ended in
SIGNOFF PASS for ``signoff/ventap_array.toml`` and SIGNOFF OPEN for
``signoff/ventap.toml``, with exit 0. The Python tests took 3.1 minutes, the
spec check of ``signoff/ventap.toml`` 74.3 minutes and its planted faults
10.5 minutes. With two cores, two runs share them at a time, so each run's
time from the start of its deck to the end of its log is close to its CPU:

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Each
     - Sum
   * - ``wake``, three corners, 2 us lead-in in power-down and 0.7 us after release
     - 3
     - 13.2 to 16.6 min
     - 45.6 min
   * - ``model``, three corners: static and small-signal runs, four edge patterns, the transistor impulse and the model's records
     - 3
     - 11.1 to 12.3 min
     - 34.6 min
   * - ``stream``, tt, 180 periods with the sequencer's clock-gate cell
     - 1
     - 24.5 min
     - 24.5 min
   * - ``taps``, tt, 30 seeds of 25 states of 4 us
     - 30
     - 0.6 to 0.8 min
     - 19.6 min
   * - ``impulse``, three corners
     - 3
     - 4.3 to 5.0 min
     - 14.0 min
   * - ``release``, ss_cold and ff_hot
     - 2
     - 1.2 and 1.8 min
     - 2.9 min
   * - ``transfer``, three corners
     - 3
     - 0.7 to 1.0 min
     - 2.7 min
   * - ``flow``, the sequencer through the OpenROAD flow on one core
     - 1
     - 1.8 min
     - 1.8 min
   * - ``pd`` and ``leak``, ff_hot
     - 2
     - 1.2 and 0.3 min
     - 1.5 min
   * - ``seq``, Icarus
     - 1
     - 0.7 min
     - 0.7 min
   * - planted faults: ``model`` at tt, ``pd`` and ``leak`` at ff_hot, ``seq``
     - 4
     -
     - 10.5 min on two cores

Against the run of revision 411d8a8 (107.8 minutes of CPU), the model bench
added 34.6 minutes and its planted fault about 11, and the edge bench's
7.7 minutes left, since the edge rows now read the model bench's own edge
runs. The model bench's ngspice runs took 1.2 to 1.8 minutes for the static
and small-signal deck, 4.3 to 4.9 for the four edge patterns and 4.6 to 4.9
for the transistor impulse at each corner, and the model's eight records and
its impulse about a minute with its Verilator build. The transistor impulse
repeats the impulse bench's deck, because no bench reads another's results.
The wake, stream, taps and impulse benches ran 9 to 26% longer than in the
run of 411d8a8 with unchanged decks, on a machine where other runs shared
the remaining cores. The specification's aim of 30 minutes was not shown,
since no run on eight cores was timed.

Cost of a clock period
----------------------

One run of ngspice on one core, from the first landing's pilots:

.. list-table::
   :header-rows: 1

   * - Run
     - Clock periods
     - Time
     - Per period
   * - Whole circuit with the sequencer's gate netlist (pilot)
     - 20
     - 468 s
     - 23 s
   * - Whole circuit, sequencer held in its ready state (pilot)
     - 20
     - 267 s
     - 13 s
   * - Whole circuit, impulse bench's circuit, reltol 1e-3 (pilot, ``rusage``)
     - 12
     - 104 s
     - 8.7 s
   * - Wake bench's circuit with d_cosim, trtol lowered to 1 by XSPICE (pilot)
     - 23
     - 292 s
     - 12.7 s
   * - Same, ``xtrtol`` set to 7 as the wake bench now does (pilot)
     - 23
     - 188 s
     - 8.2 s
   * - Impulse bench's circuit with KLU, as every bench now runs (pilot, ``rusage``)
     - 12
     - 94 s
     - 7.8 s
   * - Wake bench's circuit at ss_cold with d_cosim, 50 ns lead-in, default sparse solver (pilot)
     - 4
     - 974 s
     -
   * - Same with KLU (pilot)
     - 4
     - 30 s
     -
   * - Delay line alone, reltol 1e-3, 300 ps step limit
     - 10
     - 40 s
     - 4 s
   * - Taps bench, 25 states of 0.4 us, no clock, one seed, sparse solver
     -
     - 90 s
     -
   * - Impulse bench, tt / ss_cold, sparse solver
     - 33
     - 276 s / 572 s
     -
   * - pd bench, two copies with the sequencer's gate netlist, ff_hot, sparse solver
     -
     - 335 s
     -
   * - Skew bench, whole circuit but the sequencer, 5 ps step limit, tt (``rusage``)
     - 3.6
     - 189 s
     - 53 s

The pilots include the operating point. The first whole sign-off run in CI
did not finish within its two hours, because of the wake bench at ss_cold:
with the default sparse solver, factoring the matrix took nearly all of its
time there (design failures, "Sign-off run over the CI's two hours").
Because of the cost of a clock period the stream bench plays 180 periods,
not the 512 of the plan, with its fs/32 low-pass shortened to 65 taps to
fit, and the impulse bench runs one copy of the circuit: an isolated 0 in an
all-ones stream, read over 28 periods after it and zero-padded to 48.

Earlier landings
----------------

With the extracted array (1,260 devices and 6,187 capacitors where the
schematic had 768 active devices) and the kick replica, runs cost more than
on the first landing. The times below are those of the CI run of revision
869ba02, each from the start of a run's deck to the end of its log, with 4
to 8 ngspice runs sharing the 8 cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Each
     - Sum
   * - ``impulse``, three corners
     - 3
     - 6.8 to 7.2 min
     - 21 min
   * - ``taps``, tt, 30 seeds
     - 30
     - 85 to 130 s
     - 53 min
   * - ``wake``, three corners, 1.5 us lead-in in power-down and 0.7 us after release
     - 3
     - 23.1 to 25.7 min
     - 73 min
   * - ``stream``, tt, 180 periods with the sequencer's gate netlist
     - 1
     - 53.0 min
     - 53 min
   * - ``pd``, ff_hot, operating point of two copies
     - 1
     - 5.7 min
     - 6 min
   * - ``leak``, ff_hot, operating point
     - 1
     - 19 s
     - 0.3 min
   * - planted faults, ``leak`` and ``pd`` at ff_hot, one after the other
     - 2
     - 1 and 7 min
     - 8 min

``.ci/run`` printed 213.1 minutes of user CPU time for all that it ran
(``times``), and took 72.8 minutes on 8 cores. The spec check of
``signoff/ventap.toml`` took 62.7 minutes and its planted faults 7.8
minutes. Both figures miss the aims of 200 minutes of CPU and 45 minutes of
wall time, so a 2-core machine would need at least 107 minutes of
simulation, close to CI's two hours. The stream run sets the wall time, and
signoff starts it only once the impulse runs and the 30 taps seeds have
taken their cores, 8.5 minutes into the spec check. Against the CI run of
revision 5e9e964 (222.4 minutes of CPU, 77.6 minutes), the stream and wake
benches now take twice the default time-step tolerance and the wake bench a
4 ns step limit in its unclocked lead-in, which cut the stream run from 62.6
to 53.0 minutes and the three wake runs from 90 to 73 minutes with the same
figures within 0.04 dB and 0.2 ns (see the design failures, "CI over its
time aims"). The idle gate netlist of the sequencer costs more than half
again as much per Newton iteration as the rest of the stream bench's
circuit.

After that run the pd bench went back to KLU, which with the load header
converges for the circuit and its planted driver fault with the same
figures, in 103 s and 248 s at ff_hot (``signoff sim``, the two runs side by
side on an otherwise idle machine, revision a829bf7 with the change) against
340 s and about 7 minutes in the CI run. A second clean-clone CI run, of
revision afaa228 with the pd bench on KLU, gave the same figures to the last
printed digit and ended in SIGNOFF OPEN with exit 0, in 74.6 minutes and
217.5 minutes of CPU. Its pd run took 2.0 minutes and the planted faults 4.7
minutes, but the taps, impulse, wake and stream runs each took 4 to 20%
longer than in the first run, so the spread from run to run on this machine
is of that order.

Between those runs and this landing, revision a829bf7 moved the operating-
point check of the pd and leak post scripts into one function, and both
scripts read that run's folders again with the same figures. caf4c61
returned the pd bench to KLU, which gives the same figures, and 9bc4506
dropped columns that the leak bench wrote and its post script never read
(``signoff sim`` at ff_hot, same figures).

Wake-edges runs
---------------

Two clean-clone CI runs pinned to two cores were made while the wake edges
were built, and neither ended in SIGNOFF OPEN. The run of 45be64b took 63.4
minutes and 123.6 CPU minutes while other runs loaded the remaining cores,
and its taps bench lost seed 12 to a timestep too small. The run of 540a17e
took 51.1 minutes and 95.9 CPU minutes on a quiet machine, with the release
bench at ss_cold and ff_hot added, and its pd bench found no operating point
at ff_hot with the 7-bit count. The count is now eight bits, and that netlist
passes the pd bench alone; the final revision was not run through the whole
of CI.
