# Ventap

Ventap is a 1-bit semi-digital FIR DAC on IHP SG13G2 for the transmit baseband of a wearable
2.4 GHz radio. A 256 MHz second-order delta-sigma stream passes a 24-tap delay line of static
CMOS flip-flops. Each tap's driver steers that tap's integer number of 1.5625 uA unit cells
between two rppd loads, so the summed differential current is the filtered stream, 300 uA full
scale a side. The filter is the DAC itself: mismatch only moves its response, and there is no
amplifier to settle after power-down. A small sequencer brings the IP out of power-down.

```
 clk ──┬──────────────────────┬───────────────────────────┐
 din ──► dline (24 static DFF) ─► q/qb[23:0] ─► driver[23:0] ─► sp/sn[23:0] ─► array (192 units) ─► outp/outn ─► load (2 x rppd 1.56k) ─► next stage (1 pF a side)
 pd ───┼──────────────────────────────────────────► pd  ▲ mute                                 ▲ vb
       └─► seq (SystemVerilog) ── mute ─────────────────┘          iref ─► bias (Sooch mirror) ─┘
 wake_cycles[7:0] ─►   └── boost                                                 seq ──► ready
```

`signoff` is a required tool. It judges every figure against the specification, and only a
run that ends in SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN,
and `signoff/pending` lists each open row with its reason.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated with ngspice 45
on the kit's PSP models. "Sign-off run" is `signoff run signoff/ventap.toml` on a clean clone
(the clean-clone run of revision 3f437d9, whose circuits, benches and configuration this
revision keeps; its folders are `build/signoff/ventap/spec/BENCH/CORNER`). That run took
44 minutes on 8 cores, with the planted fault.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Stopband, fs/8 to fs/2, whole circuit | 40 dB min | 46.08 dB | 47.11 dB | 45.16 dB | sign-off run, `impulse` |
| Full-scale current a side | 285 to 315 uA | 302.87 uA | 299.83 uA | 303.43 uA | sign-off run, `impulse` |
| Stopband from tap currents, worst of 30 seeds | 36 dB min | 39.81 dB | | | sign-off run, `taps` |
| Wake-up, release to 0.5% of final | 1 us max | 0.696 us | 0.686 us | 0.689 us | sign-off run, `wake` |
| Gate line within 0.5 mV of final, after release | | 0.703 us | 0.680 us | 0.715 us | sign-off run, `wake` |
| Power-down current | 2 uA max | | | 1.486 uA | sign-off run, `pd` |
| Active power, -6 dBFS stream | 1.5 mW max | 0.874 mW | | | sign-off run, `stream` |
| Stream error against the designed filter, to fs/32 | -40 dB max | -51.74 dB | | | sign-off run, `stream` |
| Common-source excursion on an edge | 50 mV (budget) | 65.0 mV | 57.1 mV | 69.7 mV | sign-off run, `impulse` |
| Sequencer bench failures, unknowns | 0, 0 | 0, 0 | | | sign-off run, `seq` (Icarus, RTL) |

Unmute comes 0.518 us after release at the default wake_cycles of 128, before the gate line
is within 0.5 mV of its final value, so ready rises about 0.17 to 0.2 us before the output is
within 0.5%; the lowest safe wake_cycles is listed as open in `signoff/pending`.
The SNDR and the model agreement wait for the real-number model, and the sequencer's routing
and slack wait for its flow script; `signoff/pending` lists these and the budgets that are
missed. The stopband row is met on the schematic array, because the array is not drawn yet.

![Output spectrum of the stream run](doc/stream_spectrum_tt.png)

The plot is the differential output of the sign-off run's stream bench at tt (schematic), over
the 150 periods after the delay line fills. A record that short resolves only 1.7 MHz, so
the 250 kHz tone is not separated, but the shaped noise from 32 MHz up sits more than 40 dB
below the band. `make demo` remakes it.

![Drawn unit array](doc/ventap_array.png)

The unit array is drawn by `layout/ventap_array.py` (`make layout`), with 192 units in 12 rows
of 16 inside a ring of 60 dummies, 141.4 by 115.6 um. Each tap's units are spread by the
pseudo-double-centroid placement of "Scalable Digital-to-RF Processor for Multi-standard and
Multi-band Low Power Wireless Transmitter in 5 GHz and 60 GHz" (section 6.2.1). The sp lines
run along the rows on Metal3 to trunks on the left, the sn lines on Metal4 to trunks on the
right, and outp and outn are combs of Metal2 columns that rise and fall to equal buses.
`signoff run signoff/ventap_array.toml` checks it alone. `make plot` remakes the picture.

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

Two longer runs are made by hand, outside CI, three ngspice runs at a time:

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
period the stream bench plays 180
periods, not the 512 of the plan, with its fs/32 low-pass shortened to 65 taps to fit, and
the impulse bench runs one copy of the circuit: an isolated 0 in an all-ones stream, read
over 28 periods after it and zero-padded to 48. The sequencer is held in its ready state in
the stream bench, where its clock is gated and it only leaks.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ventap.spice` (`ventap_dac`, `ventap_core`, `ventap`) |
| `rtl/` | the sequencer and its one-vector d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts, the stimulus generator and the sequencer's Icarus bench |
| `ventap/` | coefficient design, modulator, stimulus writers, spectral and time-domain measures, array generator |
| `flow/` | the sequencer's synthesis to the kit's standard cells |
| `signoff/` | the configuration, the locked limits and the pending list |
| `corners/` | the crossed-corner configuration |
| `tests/` | unit tests, `cases/` and `faults/` |
| `doc/` | design review, design failures, crossed corners and tap skew |

`cells/ventap_array.spice` is generated by `python3 -m ventap.array_netlist` and is committed
with its generator. The simulated array leaves out the ring of 60 dummy units, whose every
terminal is on vss.
