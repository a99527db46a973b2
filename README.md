# Ventap

Ventap is a 1-bit semi-digital FIR DAC on IHP SG13G2 for the transmit baseband of a wearable
2.4 GHz radio. A 256 MHz second-order delta-sigma stream passes a 24-tap delay line of static
CMOS flip-flops. Each tap's driver steers that tap's integer number of 1.5625 uA unit cells
between two rppd loads, so the summed differential current is the filtered stream, 300 uA full
scale a side. The filter is the DAC itself: mismatch only moves its response, and there is no
amplifier to settle after power-down. A small sequencer brings the IP out of power-down.

```
 clk ──┬──────────────────────┬───────────────────────────┐
 din ──► dline (24 static DFF) ─► q/qb[23:0] ─► driver[23:0] ─► sp/sn[23:0] ─► array (192 units, drawn) ─► outp/outn ─► load (2 x rppd 1.56k) ─► next stage (1 pF a side)
 pd ───┼───────────────────────────────────────────────► sleep ▲ mute              pd ─┐  ▲ vb
       └─► seq (SystemVerilog) ── sleep, mute ─────────────────┘       iref ─► bias (Sooch mirror, kick replica)
 wake_cycles[7:0] ─►   └── boost ─────────────────────────────────────────────────────►┘          seq ──► ready
```

`signoff` is a required tool. It judges every figure against the specification, and only a
run that ends in SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN,
and `signoff/pending` lists each open row with its reason.

## Results

"CI run" below is `bash .ci/run` on a clean clone of revision 869ba02, with an empty HOME and
`../shared` beside it, on 8 cores (its folders are `build/signoff/ventap/spec/BENCH/CORNER`).
Every bench that holds the array simulated the array's extraction (capacitance only), so
the figures marked "extracted" come from the drawn array with schematic drivers, bias, delay
line and loads. The run ended in SIGNOFF OPEN with exit 0: every row was met but those of the
model and the sequencer's flow, which are not built, and of the two planted faults one was
caught and one is listed as open (below). `signoff/ventap_array.toml` ended in SIGNOFF PASS.
Three later revisions change code. a829bf7 moves the operating-point check of the pd and leak
post scripts into one function, and both scripts read that run's folders again with the same
figures. caf4c61 returns the pd bench to KLU, which gives the same figures (see Run time).
9bc4506 drops columns that the leak bench wrote and its post script never read, and `signoff
sim` of it at ff_hot gives the same figures. The rest are documents and the open list. The later
changes to the stream, wake and taps benches (see Run time) give the same stream and wake
figures at tt with `signoff sim`, the wake figures above at ss_cold to their printed digits,
and move the taps figure by 0.007 to 0.012 dB on seeds 1 to 3.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Stopband, fs/8 to fs/2, whole circuit | 40 dB min | 45.21 dB | 45.85 dB | 44.43 dB | CI run, `impulse`, extracted |
| Full-scale current a side | 285 to 315 uA | 306.05 uA | 297.35 uA | 309.15 uA | CI run, `impulse`, extracted |
| Stopband from tap currents, worst of 30 seeds | 36 dB min | 39.78 dB | | | CI run, `taps`, extracted |
| Wake-up, release to 0.5% of final, wake_cycles 96 | 1 us max (0.5 us stretch) | 0.419 us | 0.412 us | 0.444 us | CI run, `wake`, extracted |
| Ready after the output's last entry into the band | 0 ns min (own row) | 67.7 ns | 74.5 ns | 42.3 ns | CI run, `wake`, extracted |
| Gate line within 0.5 mV of final, after release | | 0.426 us | 0.394 us | 0.469 us | CI run, `wake`, extracted |
| Power-down current, worse of all ones and all zeros | 2 uA max | | | 1.677 uA | CI run, `pd`, extracted |
| Array leakage in power-down, both loads | 0.15 uA max (own row, budget) | | | 0.063 uA | CI run, `leak`, extracted |
| Active power, -6 dBFS stream | 1.5 mW max | 1.144 mW | | | CI run, `stream`, extracted |
| Stream error against the designed filter, to fs/32 | -40 dB max | -49.19 dB | | | CI run, `stream`, extracted |
| Common-source excursion on an edge | 50 mV (budget) | 135.8 mV | 139.3 mV | 122.1 mV | CI run, `impulse`, extracted |
| Impulse tail, periods 26 and 27 | | 0.038 mV | 0.089 mV | 0.164 mV | CI run, `impulse`, extracted |
| Array output capacitance, worse side | 850 fF (own row) | 755.4 fF | 726.5 fF | 767.1 fF | CI run, `array` of `signoff/ventap_array.toml`, extracted |
| Sequencer bench failures, unknowns | 0, 0 | 0, 0 | | | CI run, `seq` (Icarus, RTL) |

The planted fault that leaves the load header on in power-down raises the array leakage to
0.330 uA (CI run, `faults`). The older planted fault, the tap-11 driver's power-down input
tied to vss, is no longer caught: since the header cuts every unit's supply in power-down,
that driver draws nothing there, and the pd bench gives 1.697 uA with it (`signoff sim` at
ff_hot, extracted). It stays in the configuration and in `signoff/pending` as an open miss.
The extracted array's data lines cost power: on the schematic array the stream bench gave
0.873 mW and -55.97 dB.

At the six crossed corners (`make crossed` at revision 7414d61, extracted array, outside CI)
the stopband stays at 43.8 to 46.6 dB and the full-scale current at 297.8 to 308.4 uA. The
common-source step (111.9 to 152.1 mV) and the tap skew exceed their budgets there as at the
locked corners, and at ff_hot_wcs the steering switches' common node sits 22 mV under the
low output level. Those runs predate the load header. With it, the impulse bench at ff_hot_wcs
gives 46.62 dB, 308.24 uA and a common node 19 mV under the low output level (`signoff sim
corners/crossed.toml impulse --corner ff_hot_wcs` at revision a829bf7, extracted). The pd bench's operating point is found at only some crossings. The
table is in "Crossed corners". The tap skew at the switch gates is 47.6 ps rms at tt without
mismatch and 43.4 to 48.9 ps (median 46.8 ps) over ten mismatch seeds (`make
skew-mismatch` at revision 1dce4fd, extracted array), against a budget of 5 ps. On the schematic array it was 4.05 to 5.23 ps, so the drawn
array's line capacitances set it, and mismatch adds nothing ("Tap skew").

![Output spectrum of the stream run](doc/stream_spectrum_tt.png)

The plot is the differential output of the CI run's stream bench at tt (extracted), over
the 150 periods after the delay line fills. A record that short resolves only 1.7 MHz, so
the 250 kHz tone is not separated, but the shaped noise from 32 MHz up sits more than 40 dB
below the band. `make demo` remakes it.

![Drawn unit array](doc/ventap_array.png)

The unit array is drawn by `layout/ventap_array.py` (`make layout`), with 192 units in 12 rows
of 16 inside a ring of 60 dummies, 169.4 by 115.6 um. Each tap's units are spread by the
pseudo-double-centroid placement of "Scalable Digital-to-RF Processor for Multi-standard and
Multi-band Low Power Wireless Transmitter in 5 GHz and 60 GHz" (section 6.2.1). The sp lines
run along the rows on Metal3 to trunks on the left, the sn lines on Metal4 to trunks on the
right, and outp and outn are combs of Metal2 columns that rise and fall to equal buses. Every
data line is boxed in by vss: Metal3 between the sp tracks, Metal4 between the sn tracks over
each sp track, and Metal2 between the trunks, because a line that couples to another tap's line
switches later when that tap switches against it. Each driver's two output stages are sized to
their own line's extracted capacitance.
`signoff run signoff/ventap_array.toml` checks it alone. `make plot` remakes the picture.

## Datasheet

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, one rail for the whole IP |
| `clk` | in | 256 MHz sample clock, CMOS levels |
| `din` | in | delta-sigma bit, sampled on the rising edge of `clk` |
| `pd` | in | power-down, high; asynchronous assertion, release synchronized in the IP |
| `wake_cycles[7:0]` | in | boost length in clocks, static while `pd` is released |
| `iref` | in | 10 uA reference current into the pin |
| `outp`, `outn` | out | differential output across the internal 1.56 kohm rppd loads to `vdd`, for a next stage of about 1 pF a side; both fall toward `vss` while `pd` is high |
| `ready` | out | high once the output has settled after a release of `pd` |

| Condition | Value |
|---|---|
| Supply and temperature | 1.08 to 1.32 V, -20 to 85 C |
| wake_cycles | 96 by default, 64 at least |
| Time in power-down before a release | 0.4 us at least |
| Output full scale | 300 uA a side, about 480 mV differential with all ones at tt |

Power-down draws at most 2 uA, with the clock stopped and the reference left on. Data before
`ready` rises leaves the output muted or still settling, so a packet starts once `ready` is
high. `pd` may rise at any time, boost included. The figures over
the corners are in the Results table above.

## Wake-up

While pd is high every driver holds both switch gates low, so no unit conducts, and the bias
keeps its gate line at the operating voltage from the reference, which costs the rail
nothing. pd also turns off the pmos header that feeds both loads, so the outputs fall toward
vss and the off switches keep almost no drain voltage. The header turns on as pd falls, and
the outputs are back at the rail within about 15 ns, long before unmute. The units' source
and cascode channels are then fully inverted, and when the drivers release they give that
charge back to the gate line (the kick). The sequencer synchronizes
the release in two clocks and then, on one clock edge, releases the drivers (`sleep` falls)
and raises boost for wake_cycles clocks. While pd or boost is high the bias block holds its
kick replica on the gate line, 16 short devices whose channels form as sleep falls and take
back the kick's charge, and boost's end detaches it again. Two clocks later mute falls. A
small capacitor driven by the inverted mute puts back the charge that the unmute edge takes
from the line. ready rises 24 clocks (settle_cycles) after unmute, and the sequencer then
gates its own clock.

| Event | Clocks after the release of pd |
|---|---|
| drivers released, boost rises | 3 |
| boost falls | wake_cycles + 3 (no boost for 0) |
| unmute (mute falls) | wake_cycles + 5 |
| ready rises | wake_cycles + 29 |

Each count has one clock of uncertainty from the synchronizer. At 256 MHz and the default
wake_cycles of 96, unmute comes 0.39 us and ready 0.49 us after release.

The kick bench (`benches/kick.sp`) holds the drivers, bias, array and loads without the delay
line, with two copies of the circuit, one with boost for 96 clocks and one with boost held
low. It has no row, so CI does not run it. The figures below are from
`signoff sim signoff/ventap.toml kick --corner CORNER` at revision a0912c3 (extracted array):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Line 20 ns after release, with boost (kick residue) | -3.9 mV | 0.4 mV | 7.7 mV |
| Same, boost held low | 93.2 mV | 80.0 mV | 101.9 mV |
| Line within 0.5 mV, with boost / without | 229 / 377 ns | 383 / 363 ns | 349 / 406 ns |
| Step when boost ends | -0.30 mV | -0.25 mV | -0.36 mV |
| Unmute step, 2 ns after the mute edge | -0.09 mV | 0.76 mV | -1.01 mV |
| Line at a release 0.4 us after pd rose, against its settled value | 0.23 mV | 2.86 mV | -0.63 mV |
| Line within 0.5 mV after that release | 225 ns | 340 ns | 342 ns |

At ss_cold the residue is nearly zero, but the line settles only when boost ends, because the
replica stays on the line until then and slows it. A shorter boost wakes faster, but ready
then comes sooner as well. The wake bench was run at lower wake_cycles at every corner
(`signoff sim` on a copy of revision 4a8cb19 with the bench's `wake_cycles` parameter changed
and its run shortened to 0.55 or 0.6 us after release, extracted array, before the load
header; the row marked "header" is the same run at ss_cold on a copy of revision a829bf7):

| wake_cycles | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 32 | wake-up / ready after the band | 0.258 us / -21.9 ns | 0.327 us / -90.9 ns | 0.207 us / 29.1 ns |
| 48 | wake-up / ready after the band | 0.289 us / 9.9 ns | 0.341 us / -42.4 ns | 0.218 us / 80.8 ns |
| 64 | wake-up / ready after the band | 0.328 us / 33.3 ns | 0.357 us / 4.8 ns | 0.283 us / 78.2 ns |
| 64, header | wake-up / ready after the band | | 0.350 us / 11.4 ns | |
| 96 (default) | wake-up / ready after the band | 0.419 us / 67.7 ns | 0.412 us / 74.5 ns | 0.444 us / 42.3 ns |

The 96 row is the CI run above, with the header. Before it, the CI run of revision 5e9e964
gave 0.424 us / 62.3 ns, 0.412 us / 74.3 ns and 0.451 us / 35.2 ns. At ss_cold the line itself sets the wake (it is within 0.5 mV
only 0.32 to 0.35 us after release whatever the boost), so a short wake_cycles lets ready
rise before the output has settled. The lowest wake_cycles shown honest at every corner is 64,
set by ss_cold, and the datasheet gives it as the minimum. Values between 48 and 64 were not
run. The header left that choice as it was (ready 11.4 ns after the band at 64 and ss_cold).
The default of 96 keeps 32 clocks over it, and ready at least 42 ns after the band at every
corner. The shortest power-down time shown is 0.4 us, after which a release starts
from a line within 2.9 mV of its settled value and settles as a first release does.

The tap weights are integers, symmetric and non-negative, and sum to exactly 192:

    0 0 0 1 2 4 7 10 14 17 20 21 21 20 17 14 10 7 4 2 1 0 0 0

They are designed by integer linear programming against the response with the DAC's hold,
which reaches 41.08 dB where the best sampled response of such weights reaches only 38.4 dB.
The three outer taps at each end get no units, so their flip-flops only add latency and they
have no driver.

## Set-up and use

On a machine with the kit under `PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Verilator and
`signoff`, two commands do everything:

    make demo        # plays a delta-sigma stream through the whole circuit at tt, writes doc/stream_spectrum_tt.png
    bash .ci/run     # installs the Python packages, builds everything and runs the tests and the sign-off

`.ci/run` calls `make test`, which runs the Python tests (`python3 -m pytest -q tests`),
`signoff run signoff/ventap_array.toml` and `signoff run signoff/ventap.toml`. `make all` builds
the array netlist and its layout, the sequencer's gate netlist and d_cosim library, and the bench
stimuli under `build/`. The layout scripts run under KLayout's Python, which `PYTHON_EXE` must name.

Two longer runs are made by hand, outside CI. `make crossed` runs three ngspice runs at a
time, and `make skew-mismatch` runs the corners one after another beside three seeds
(`SKEW_JOBS` sets how many):

    make crossed          # shortest benches at the crossed corners, writes doc/crossed_corners.rst
    make skew-mismatch    # skew bench at 10 mismatch seeds (tt) and the three corners, writes doc/tap_skew.rst

The crossed corners are defined in `corners/crossed.toml`, which includes the sign-off
configuration and stays outside `signoff/`, because CI runs every configuration there.

## Run time

The kit's PSP model costs about 13 us a device evaluation here, and the whole circuit holds
about 2,300 transistors besides the sequencer. One run of ngspice on one core:

| Run | Clock periods | Time | Per period |
|---|---|---|---|
| Whole circuit with the sequencer's gate netlist (pilot) | 20 | 468 s | 23 s |
| Whole circuit, sequencer held in its ready state (pilot) | 20 | 267 s | 13 s |
| Whole circuit, impulse bench's circuit, reltol 1e-3 (pilot, `rusage`) | 12 | 104 s | 8.7 s |
| Wake bench's circuit with d_cosim, trtol lowered to 1 by XSPICE (pilot) | 23 | 292 s | 12.7 s |
| Same, `xtrtol` set to 7 as the wake bench now does (pilot) | 23 | 188 s | 8.2 s |
| Impulse bench's circuit with KLU, as every bench now runs (pilot, `rusage`) | 12 | 94 s | 7.8 s |
| Wake bench's circuit at ss_cold with d_cosim, 50 ns lead-in, default sparse solver (pilot) | 4 | 974 s | |
| Same with KLU (pilot) | 4 | 30 s | |
| Delay line alone, reltol 1e-3, 300 ps step limit | 10 | 40 s | 4 s |
| Taps bench, 25 states of 0.4 us, no clock, one seed, sparse solver | | 90 s | |
| Impulse bench, tt / ss_cold, sparse solver | 33 | 276 s / 572 s | |
| pd bench, two copies with the sequencer's gate netlist, ff_hot, sparse solver | | 335 s | |
| Skew bench, whole circuit but the sequencer, 5 ps step limit, tt (`rusage`) | 3.6 | 189 s | 53 s |

The pilots include the operating point. The first whole sign-off run in CI did not finish
within its two hours, because of the wake bench at ss_cold: with the default sparse solver,
factoring the matrix took nearly all of its time there (see the design failures, "Sign-off
run over the CI's two hours"). Every bench now runs with KLU. Because of the cost of a clock
period the stream bench plays 180 periods, not the 512 of the plan, with its fs/32 low-pass
shortened to 65 taps to fit, and the impulse bench runs one copy of the circuit: an isolated
0 in an all-ones stream, read over 28 periods after it and zero-padded to 48. The stream bench
holds the sequencer's clock-gate cell on the same rail and clock, disabled as it is after
ready, so that its power counts. The rest of the sequencer's gate netlist is static after
ready and leaks 0.038 uA at tt (the `seq_idle` bench, run once), which the stream power leaves
out.

With the extracted array (1,260 devices and 6,187 capacitors where the schematic had 768
active devices) and the kick replica, runs cost more than on the first landing. The times
below are those of the CI run of revision 869ba02, each from the start of a run's deck to
the end of its log, with 4 to 8 ngspice runs sharing the 8 cores:

| Run | Runs | Each | Sum |
|---|---|---|---|
| `impulse`, three corners | 3 | 6.8 to 7.2 min | 21 min |
| `taps`, tt, 30 seeds | 30 | 85 to 130 s | 53 min |
| `wake`, three corners, 1.5 us lead-in in power-down and 0.7 us after release | 3 | 23.1 to 25.7 min | 73 min |
| `stream`, tt, 180 periods with the sequencer's gate netlist | 1 | 53.0 min | 53 min |
| `pd`, ff_hot, operating point of two copies | 1 | 5.7 min | 6 min |
| `leak`, ff_hot, operating point | 1 | 19 s | 0.3 min |
| planted faults, `leak` and `pd` at ff_hot, one after the other | 2 | 1 and 7 min | 8 min |

`.ci/run` printed 213.1 minutes of user CPU time for all that it ran (`times`), and took 72.8
minutes on 8 cores. The spec check of `signoff/ventap.toml` took 62.7 minutes and its planted
faults 7.8 minutes. Both figures miss the aims of 200 minutes of CPU and 45 minutes of wall
time, so a 2-core machine would need at least 107 minutes of simulation, close to CI's two
hours. The stream run sets the wall time, and signoff starts it only once the impulse runs and
the 30 taps seeds have taken their cores, 8.5 minutes into the spec check. Against the CI run
of revision 5e9e964 (222.4 minutes of CPU, 77.6 minutes), the stream and wake benches now
take twice the default time-step tolerance and the wake bench a 4 ns step limit in its
unclocked lead-in, which cut the stream run from 62.6 to 53.0 minutes and the three wake runs
from 90 to 73 minutes with the same figures within 0.04 dB and 0.2 ns (see the design
failures, "CI over its time aims"). The idle gate netlist of the sequencer costs more than
half again as much per Newton iteration as the rest of the stream bench's circuit.

After that run the pd bench went back to KLU, which with the load header converges for the
circuit and its planted driver fault with the same figures, in 103 s and 248 s at ff_hot
(`signoff sim`, the two runs side by side on an otherwise idle machine, revision a829bf7 with the
change) against 340 s and about 7 minutes in the CI run.
A second clean-clone CI run, of revision afaa228 with the pd bench on KLU, gave the same
figures to the last printed digit and ended in SIGNOFF OPEN with exit 0, in 74.6 minutes and
217.5 minutes of CPU. Its pd run took 2.0 minutes and the planted faults 4.7 minutes, but the
taps, impulse, wake and stream runs each took 4 to 20% longer than in the first run, so the
spread from run to run on this machine is of that order.

Three benches were then made cheaper and measured with `signoff sim`, at most three runs at
once while other work shared the cores (design failures, "Run cost of the taps, stream and
wake benches"). The stream bench holds only the sequencer's clock-gate cell, the wake bench
takes a 40 ns step limit in its lead-in and starts the clock three periods before release,
and the taps bench takes a 100 ns step limit:

| Run | Before | After |
|---|---|---|
| `stream`, tt | 33.0 min | 23.5 min |
| `wake`, tt | 17.3 min | 15.9 min |
| `taps`, tt, 30 seeds | 28 min (four seeds took 225 s) | about 24 min, estimated from 16% fewer iterations |

Scaled to the clean-clone CI run this is about 165 minutes of simulation CPU, against an aim
of 120. No cheaper static method for the tap currents held the figure to 0.02 dB, and the
wake bench spends 90% or more of its time after release, at about 6 s of CPU a clock period.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ventap.spice` (`ventap_dac`, `ventap_core`, `ventap`) |
| `rtl/` | the sequencer and its one-vector d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts, the stimulus generator and the sequencer's Icarus bench |
| `ventap/` | coefficient design, modulator, stimulus writers, spectral and time-domain measures, array generator and placement, crossed-corner and tap-skew reports |
| `layout/` | the array's klayout.db script and the script of its picture |
| `flow/` | the sequencer's synthesis to the kit's standard cells |
| `signoff/` | the IP's configuration with the locked limits, the array's own configuration, and the pending list |
| `corners/` | the crossed-corner configuration |
| `tests/` | unit tests, `cases/` and `faults/` |
| `doc/` | design review, design failures, crossed corners and tap skew |

`cells/ventap_array.spice` is generated by `python3 -m ventap.array_netlist` and is committed
with its generator. It holds the ring of 60 dummy units as drawn, every terminal on vss, so
that LVS matches. Every bench simulates the array's extraction (capacitance only), which
`signoff` makes from the GDS that `make layout` writes under `build/`.
