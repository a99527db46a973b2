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

"CI run" below is `taskset -c 0,1 bash .ci/run` on a clean clone of revision 411d8a8, pinned to
two cores, with an empty HOME and `../shared` beside it (its folders are
`build/signoff/ventap/spec/BENCH/CORNER`). Every bench that holds the array simulates its
extraction (capacitance only), so the figures marked "extracted" come from the drawn array with
schematic drivers, bias, delay line and loads. Static figures (pd, leak, taps, transfer) are
the same on the schematic array, since capacitance changes no operating point.
`signoff/ventap_array.toml` ended in SIGNOFF PASS, and `signoff/ventap.toml` in SIGNOFF OPEN
with exit 0: every row was met but those of the model and the sequencer's flow, which are not
built, and the edge asymmetry and pattern spread, which are open (see Linearity). Of the two
planted faults one was caught and one is listed as an open miss.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Stopband, fs/8 to fs/2, whole circuit | 40 dB min | 45.21 dB | 45.85 dB | 44.43 dB | CI run, `impulse`, extracted |
| Full-scale current a side | 285 to 315 uA | 306.05 uA | 297.35 uA | 309.15 uA | CI run, `impulse`, extracted |
| Stopband from tap currents, worst of 30 seeds | 36 dB min | 39.78 dB | | | CI run, `taps` |
| Wake-up, release to 0.5% of final, wake_cycles 96 | 1 us max (0.5 us stretch) | 0.419 us | 0.412 us | 0.445 us | CI run, `wake`, extracted |
| Ready after the output's last entry into the band | 0 ns min (own row) | 67.7 ns | 74.5 ns | 41.7 ns | CI run, `wake`, extracted |
| Gate line within 0.5 mV of final, after release | | 0.426 us | 0.394 us | 0.470 us | CI run, `wake`, extracted |
| Power-down current, worse of all ones and all zeros | 2 uA max | | | 1.677 uA | CI run, `pd` |
| Array leakage in power-down, both loads | 0.15 uA max (own row) | | | 0.063 uA | CI run, `leak` |
| Active power, -6 dBFS stream | 1.5 mW max | 1.144 mW | | | CI run, `stream`, extracted |
| Stream error against the designed filter, to fs/32 | -40 dB max | -49.19 dB | | | CI run, `stream`, extracted |
| Rise-fall asymmetry, clock edge to output current | 3 ps max (own row, open) | 75.3 ps | 77.4 ps | 86.1 ps | CI run, `edge`, extracted |
| Timing that follows the neighbours' data, worst tap | 3 ps max (own row, open) | 122.8 ps | 199.0 ps | 89.1 ps | CI run, `edge`, extracted |
| Static INL, worst code | 0.15 unit max (own row) | 0.024 | 0.021 | 0.030 | CI run, `transfer` |
| Rise-fall asymmetry read from the stream | | 40.8 ps | | | CI run, `stream`, extracted |
| Common-source excursion on an edge | 50 mV (budget, open) | 135.8 mV | 139.3 mV | 122.1 mV | CI run, `impulse`, extracted |
| Tap skew at the switch gates, rms over the taps | 5 ps (budget, open) | 47.6 ps | 75.4 ps | 34.8 ps | `signoff sim corners/crossed.toml skew` at 631192f, extracted |
| Array output capacitance, worse side | 850 fF max (own row) | 755.4 fF | 726.5 fF | 767.1 fF | CI run, `array` of `signoff/ventap_array.toml`, extracted |
| Sequencer bench failures, unknowns | 0, 0 | 0, 0 | | | CI run, `seq` (Icarus, RTL) |

### Linearity

The static transfer is straight: the output at 14 settled codes departs from the line through
its ends by at most 0.030 of a unit (CI run, `transfer`). The dynamic error is not. The
edge bench plays three repeating streams through the whole circuit but the sequencer (0011,
with every tap's neighbours still on its edges, 01, with them switching against it, and 0111),
each of which holds one code throughout because the filter has zeros at fs/4 and fs/2. Over
whole periods the output then differs from its static value only by the charge that the edges
cost, and the switch-gate crossings share that charge among the taps. Every unit loses about
the same charge on each edge whichever its direction, equal to a rise that lags the fall by the
asymmetry in the table. On the schematic array it is 0.0 ps at code 0 and 39.9 ps at 96 units
of code, where it grows with the level difference between the outputs, so the cells make that
part. The drawn array adds the rest, 40.0 ps on the worst tap with its neighbours still and
65.8 ps with them switching against it, and half of each data line's capacitance couples to the
neighbouring taps' lines, which sets the pattern spread (CI run, `edge` at tt, and `signoff sim`
of the same bench with `--schematic` at tt). The stream bench reads the
same kind of error from its own record, by a least-squares fit with 30 free linear taps and a
term in the count of switching units (`transition_ps`).

A drawing with every data line boxed in by vss, and each driver sized to its own extracted
line, met the pattern-spread row at every corner (2.89 ps at tt) and brought the stream error
to -62.64 dB and `transition_ps` to -10.16 ps, but its lines raised active power to 1.682 mW
against the limit of 1.5 mW (`signoff sim` at tt, revision 1db780e, extracted). It was taken
back, and the asymmetry and pattern-spread rows stay open with the figures of both drawings
(design failures, "Rise-fall asymmetry and neighbour-dependent timing" and "Shielded data lines
over the active-power limit").

The gain also follows the transition density. The density bench (`benches/density.sp`,
outside CI at 5.5 to 7.4 CPU minutes a corner) drives every tap directly with repeating streams
of the same level and 0.5 or 0.25 transitions a clock (1110 and 11111100), and the same two
densities at zero level (1100 and 11110000), and averages the output over whole windows of
eight clocks:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `density_gain_ppm`, gain change per transition a clock | -7,666 | +2,818 | -18,501 |
| same, complement streams (`--at invert=1`) | -22,660 | -20,428 | -28,644 |
| part odd in level, both polarities | -15,180 | -8,850 | -23,580 |
| `density_offset_ua`, output per transition a clock at zero level | -3.823 uA | -4.138 uA | -3.526 uA |

The figures are from `signoff sim signoff/ventap.toml density --corner CORNER` at revision
8b0dffc (extracted). The gate line is not the cause: its settled level moves by only -17 to
+74 uV per transition a clock. The term is the same charge per transition that grows with the
output level as the asymmetry above (the -3.8 uA at tt is about 50 ps per transition). A gain
term of -7,670 ppm alone costs the -6 dBFS tone 67.5 dB of SNDR in 1 MHz, and the odd part at
tt 61.9 dB, against the specification's 70 dB (`python3 -m ventap.density PPM`, the project's
modulator); 70 dB needs about 5,000 ppm or less. It is open with the asymmetry, whose cure it
waits for.

### Planted faults and crossed corners

The planted fault that leaves the load header on in power-down raises the array leakage to
0.330 uA (CI run, `faults`). The older planted fault, the tap-11 driver's power-down input
tied to vss, is no longer caught: since the header cuts every unit's supply in power-down,
that driver draws nothing there, and the pd bench gives 1.697 uA with it (CI run, `faults`). It
stays in the configuration and in `signoff/pending` as an open miss. The planted layout fault
for the linearity rows left with the shielded drawing and is listed as open.

At the six crossed corners (`make crossed MIN_WAKE_CYCLES=64` at revision 696e75f, with the
load header but before the sequencer's clamp and the replica's hold, outside CI) the stopband
stayed at 43.8 to 46.6 dB and the full-scale current at 297.7 to 308.2 uA, and the wake at the
least wake_cycles left ready 74.8 ns (ss at 1.32 V, -20 C) and 79.0 ns (ff at 1.08 V, 85 C)
after the band. The pd bench found no operating point at three crossings, and the kick bench
gave no figure at any (both are on the open list). The table is in "Crossed corners".

![Output spectrum of the stream run](doc/stream_spectrum_tt.png)

The plot is the differential output of the CI run's stream bench at tt (extracted), over the
150 periods after the delay line fills. A record that short resolves only 1.7 MHz, so the 250 kHz tone is
not separated, but the shaped noise from 32 MHz up sits more than 40 dB below the band.
`python3 -m benches.plot_stream RUN_FOLDER PNG` remakes it from a stream run.

![Drawn unit array](doc/ventap_array.png)

The unit array is drawn by `layout/ventap_array.py` (`make layout`), with 192 units in 12 rows
of 16 inside a ring of 60 dummies, 141.4 by 115.6 um. Each tap's units are spread by the
pseudo-double-centroid placement of "Scalable Digital-to-RF Processor for Multi-standard and
Multi-band Low Power Wireless Transmitter in 5 GHz and 60 GHz" (section 6.2.1). The sp lines
run along the rows on Metal3 to trunks on the left, the sn lines on Metal4 to trunks on the
right, and outp and outn are combs of Metal2 columns that rise and fall to equal buses.
`signoff run signoff/ventap_array.toml` checks the array alone, and `make plot` remakes the
picture.

## Set-up and use

On a machine with the kit under `PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Verilator and
`signoff`, two commands do everything:

    make demo        # impulse bench of the whole circuit at tt (about 5 minutes on one core), writes doc/frequency_response_tt.png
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

A whole CI run takes about 51 minutes pinned to two cores (96 CPU minutes, revision 540a17e). Its
run times and those of earlier landings are in "Run time".

## Datasheet

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, one rail for the whole IP |
| `clk` | in | 256 MHz sample clock, CMOS levels |
| `din` | in | delta-sigma bit, sampled on the rising edge of `clk` |
| `pd` | in | power-down, high; asynchronous assertion, release synchronized in the IP |
| `wake_cycles[7:0]` | in | boost length in clocks, clamped to 64 to 128, static while `pd` is released |
| `iref` | in | 10 uA reference current into the pin |
| `outp`, `outn` | out | differential output across the internal 1.56 kohm rppd loads to `vdd`, for a next stage of about 1 pF a side; both fall toward `vss` while `pd` is high |
| `ready` | out | high once the output has settled after a release of `pd` |

| Condition | Value |
|---|---|
| Supply and temperature | 1.08 to 1.32 V, -20 to 85 C |
| wake_cycles | 96 by default; the sequencer clamps the pins to 64 to 128 |
| Time in power-down before a release | 0.4 us at least, after a packet of any length |
| pd at power-up | high while vdd ramps, and for at least 2 us after vdd is within its range |
| Output full scale | 300 uA a side, about 480 mV differential with all ones at tt |

Power-down draws at most 2 uA, with the clock stopped and the reference left on. Data before
`ready` rises leaves the output muted or still settling, so a packet starts once `ready` is
high. `pd` may rise at any time, boost included. The figures over
the corners are in the Results table above.

![Frequency response at tt](doc/frequency_response_tt.png)

The frequency response is that of the whole circuit at tt with the extracted array, from the
impulse bench's response to an isolated 0, against the designed weights with their
full-period hold. The grey band is the stopband from fs/8 to fs/2 and the dashed line the
specification's 40 dB. The circuit's stopband (45.2 dB) is deeper than the design's own
(41.1 dB) because the output pole of the loads and the next stage adds its roll-off. `make
demo` remakes the plot in about 5 minutes on one core (4.7 minutes for the bench here, run at
revision 4c381a8 with this script) and prints its progress while ngspice runs.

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
from the line, and a minimum nmos on the same node ties the replica's gate to the line until
the next power-down. ready rises 24 clocks (settle_cycles) after unmute, and the sequencer then
gates its own clock.

The sequencer clamps the wake_cycles that it uses (W below) to 64 to 128, the RTL parameters
`MIN_WAKE_CYCLES` and `MAX_WAKE_CYCLES`. Pins below 64, 0 included, boost for 64 clocks, and
pins above 128 boost for 128, so ready never comes later than 158 clocks (0.617 us) after
release.

| Event | Clocks after the release of pd |
|---|---|
| drivers released, boost rises | 3 |
| boost falls | W + 3 |
| unmute (mute falls) | W + 5 |
| ready rises | W + 29 |

Each count has one clock of uncertainty from the synchronizer. At 256 MHz and the default
wake_cycles of 96, unmute comes 0.39 us and ready 0.49 us after release. The sequencer bench
asserts these clocks exactly at pins of 0, 1, 20, 63, 64, 65, 127, 128, 129, 240 and 255
(`sh benches/seq.sh`, Icarus, on the final revision). The wake bench with the pins at 0 (`signoff sim signoff/ventap.toml wake
--corner tt --at wake_cycles=0`, revision 9081b82, extracted) boosted for 64 clocks, unmuted
0.268 us and raised ready 0.361 us after release, 50.6 ns after the output's last entry into
its band.

### Power-up

pd is the sequencer's only reset, so its flip-flops may power up in any state while pd is
low. `ready` is decoded from the whole awake state (started, unmuted, settled, no boost, the
count at zero and the synchronizer full), and the clock gate runs whenever that state does not
hold. Any other state that no wake passes through (a wrong mix of flags, or a count out of its
phase's range) is sent back to the start of a wake on the next clock, and mute is forced high
while the drivers sleep. The sequencer bench starts from 256 power-up states with pd low,
every combination of the six single-bit flip-flops with the count at 0, 1, 128 and 255. None
shows ready while muted, asleep or boosted, or unmutes while asleep. 249 release the
drivers within four clocks and raise ready at the exact clock of a wake, six finish a wake
already under way (ready at most 158 clocks after power-up), and one is the awake state itself.

That last state, and a wake already under way, cannot be told from a real one: the output
would then be called ready without an honest boost behind it. pd must therefore be high while
vdd ramps and stay high until vdd is within its range and at least 2 us have passed, the time
that the wake bench's lead-in shows for the gate line to come up from 0 V with pd high. The
clock may run or be stopped meanwhile.

The kick bench (`benches/kick.sp`) holds the drivers, bias, array and loads without the delay
line, with two copies of the circuit, one with boost for 96 clocks and one with boost held
low. It has no row, so CI does not run it. The figures below are from
`signoff sim signoff/ventap.toml kick --corner CORNER` at revision a0912c3 (extracted array),
before the load header and the replica's hold while unmuted. On the present circuit the bench
no longer finishes within its 60 minutes at tt or ff_hot, and its operating point failed at
ss_cold before the hold was added, so the table was not refreshed (the release bench below
covers the re-wake, and the open list carries the kick bench):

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
| 96 (default) | wake-up / ready after the band | 0.419 us / 67.7 ns | 0.412 us / 74.5 ns | 0.445 us / 41.7 ns |

The 96 row is the CI run above, with the header. Before it, the CI run of revision 5e9e964
gave 0.424 us / 62.3 ns, 0.412 us / 74.3 ns and 0.451 us / 35.2 ns. The kick table above
predates the present benches but not the circuit, whose cells and array are those of its
revision. At ss_cold the line itself sets the wake (it is within 0.5 mV
only 0.32 to 0.35 us after release whatever the boost), so a short wake_cycles lets ready
rise before the output has settled. The lowest wake_cycles shown honest at every corner is 64,
set by ss_cold, and the datasheet gives it as the minimum. Values between 48 and 64 were not
run. The header left that choice as it was (ready 11.4 ns after the band at 64 and ss_cold).
The default of 96 keeps 32 clocks over it, and ready at least 42 ns after the band at every
corner. With the replica's gate held while unmuted, the same bench at ss_cold gave 0.349 us /
12.7 ns at 64 and 0.411 us / 75.2 ns at 96 (`signoff sim ... wake --corner ss_cold`, revision
8e82761, extracted).

The top of the range is set by ff_hot. There the mute edge throws the line to -13.4 mV for a
moment, and at long wake_cycles, once the release's residue has died away, the line is still
-0.66 mV off when ready rises 94 ns after unmute. With a later stop (a scratch copy of the
deck ending 0.9 to 1.25 us after release, revision 4c381a8, before the replica's hold,
extracted) ready came 9.25 ns after the band at 128, 1.99 ns at 160 and 2.45 ns before it at
224, where ss_cold gave 77.5 ns. The sequencer therefore stops at 128. A longer settle_cycles
or a smaller unmute step would open the range again.

At the two crossings where the replica follows the supply least well, the wake bench at 64
gave 0.287 us / 74.8 ns (ss at 1.32 V and -20 C) and 0.282 us / 79.0 ns (ff at 1.08 V and
85 C), so the minimum stays at 64 and is set by ss_cold (`make crossed`, revision 696e75f,
before the hold, extracted; the table is in "Crossed corners").

### A release after a long packet

While the IP is awake nothing drives the replica's gate except the minimum nmos that ties it
to the line from unmute to the next power-down. Left floating, it leaked toward `sleep` through
its own oxide by 127 mV (tt), 59 mV (ss_cold) and 220 mV (ff_hot) over a 1 ms packet, and pd
then shared that charge with the line. The release bench (`benches/release.sp`) runs the
drivers, bias, array and loads through a wake, a 1 ms packet with the clock stopped, the
shortest power-down time of 0.4 us and a second release:

| Line at the second release / within 0.5 mV after it | tt | ss_cold | ff_hot |
|---|---|---|---|
| after a short awake phase, gate floating | 0.20 mV / 208 ns | 2.80 mV / 338 ns | -0.69 mV / 349 ns |
| after 1 ms, gate floating | -1.04 mV / 239 ns | 1.53 mV / 383 ns | -4.04 mV / 296 ns |
| after 1 ms, gate held while unmuted | 0.21 mV / 207 ns | 2.84 mV / 337 ns | -0.68 mV / 349 ns |

The figures are from `signoff sim signoff/ventap.toml release --corner CORNER` at revisions
0152edb (floating) and 8e82761 (held), extracted; the short-awake row is a copy of the same
deck with a 0.25 us awake phase. With the hold the gate sits within 0.05 mV of the line at
the end of the packet, and a half-size step limit moves the figures by under 0.5 ns. Two rows
of the project's own hold this in CI: `rewake_settled` (the line within 0.5 mV of its final
value at most 400 ns after the second release, no later than a first wake's line at ss_cold)
and `replica_on_line` (the gate within 2 mV of the line at the end of the packet). The minimum
power-down time of 0.4 us therefore holds after a packet of any length.

The tap weights are integers, symmetric and non-negative, and sum to exactly 192:

    0 0 0 1 2 4 7 10 14 17 20 21 21 20 17 14 10 7 4 2 1 0 0 0

They are designed by integer linear programming against the response with the DAC's hold,
which reaches 41.08 dB where the best sampled response of such weights reaches only 38.4 dB.
The three outer taps at each end get no units, so their flip-flops only add latency and they
have no driver.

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
| `doc/` | design review, design failures, run time, crossed corners and tap skew |

`cells/ventap_array.spice` is generated by `python3 -m ventap.array_netlist` and is committed
with its generator. It holds the ring of 60 dummy units as drawn, every terminal on vss, so
that LVS matches. Every bench simulates the array's extraction (capacitance only), which
`signoff` makes from the GDS that `make layout` writes under `build/`.
