# Ventap

Ventap is a 1-bit semi-digital FIR DAC on IHP SG13G2 for the transmit baseband of a wearable
2.4 GHz radio. A 256 MHz second-order delta-sigma stream passes a 24-tap delay line of static
CMOS flip-flops. Each tap's driver steers that tap's integer number of 1.5625 uA unit cells
between two rppd loads, so the summed differential current is the filtered stream, 300 uA full
scale a side. The filter is the DAC itself: mismatch only moves its response, and there is no
amplifier to settle after power-down. A small sequencer brings the IP out of power-down, and a
real-number SystemVerilog model carries the circuit's parameters, extracted at each corner, into
records too long for the transistors.

```
 clk ──┬──────────────────────┬───────────────────────────┐
 din ──► dline (24 static DFF) ─► q/qb[23:0] ─► driver[23:0] ─► sp/sn[23:0] ─► array (192 units, drawn) ─► outp/outn ─► load (2 x rppd 1.56k) ─► next stage (1 pF a side)
 pd ───┼───────────────────────────────────────────────► sleep ▲ mute              pd ─┐  ▲ vb
       └─► seq (SystemVerilog) ── sleep, mute ─────────────────┘       iref ─► bias (Sooch mirror, kick replica)
 wake_cycles[7:0] ─►   └── boost ─────────────────────────────────────────────────────►┘          seq ──► ready
```

The datasheet in `doc/` ("Ventap datasheet") gives the pins, the operating conditions, the
wake-up sequence, the characteristics at every corner, the transition terms and the curves.

## Results

"CI run" is `taskset -c 0,1 bash .ci/run` on a clean clone of revision 431ba2f, pinned to two
cores, with an empty HOME and `../shared` beside it. Every bench that holds the array simulates its
capacitance-only extraction ("extracted"); the static figures (power-down, leakage, INL and tap
currents) are the same on the schematic array, since capacitance moves no operating point. The
model's figures come from the real-number model with the parameters that the model bench extracts
at that corner. `signoff/ventap_array.toml` ended in SIGNOFF PASS and `signoff/ventap.toml` in
SIGNOFF OPEN: every row is met but the SNDR row and the two edge rows, which are on the open list
with their reasons.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Stopband, fs/8 to fs/2, whole circuit | 40 dB min | 45.22 dB | 45.85 dB | 44.45 dB | CI run, `impulse`, extracted |
| Stopband from tap currents, worst of 30 seeds | 36 dB min | 39.78 dB | | | CI run, `taps` |
| Full-scale current a side | 285 to 315 uA | 306.03 uA | 297.35 uA | 309.08 uA | CI run, `impulse`, extracted |
| Wake-up, release until the output is within 0.5% of its value 0.7 us after release, both averaged over one clock period, wake_cycles 96 | 1 us max (0.5 us stretch) | 0.415 us | 0.411 us | 0.415 us | CI run, `wake`, extracted |
| Ready after the output's last entry into that band | 0 ns min | 71.7 ns | 75.2 ns | 71.0 ns | CI run, `wake`, extracted |
| Power-down current, worse of all ones and all zeros | 2 uA max |  |  | 1.340 uA | CI run, `pd` |
| Active power, -6 dBFS stream | 1.5 mW max | 1.144 mW |  |  | CI run, `stream`, extracted |
| Stream error against the designed filter, to fs/32 | -40 dB max | -49.21 dB |  |  | CI run, `stream`, extracted |
| In-band SNDR, -6 dBFS tone, 1 MHz | 70 dB min (open) | 46.0 dB | 44.5 dB | 47.3 dB | CI run, `model`, model with extracted-array terms |
| Model against transistors, stopband | 2 dB max | 0.09 dB | 0.28 dB | 0.28 dB | CI run, `model` |
| Static INL, worst code | 0.15 unit max | 0.024 | 0.020 | 0.030 | CI run, `transfer` |
| Rise-fall asymmetry, clock edge to output current | 3 ps max (open) | 74.7 ps | 77.4 ps | 85.3 ps | CI run, `model` edge runs, extracted |
| Timing that follows the neighbours' data, worst tap | 3 ps max (open) | 122.8 ps | 199.0 ps | 89.0 ps | CI run, `model` edge runs, extracted |
| Sequencer bench failures, unknowns | 0, 0 | 0, 0 | | | CI run, `seq` (Icarus, RTL inside the model) |
| Sequencer routing and antenna violations | 0 max | 0 | | | CI run, `flow` |
| Sequencer setup / hold slack, worst of slow and fast Liberty, 5% derate | 0 ns min | 0.676 / 0.129 ns | | | CI run, `flow` |

The SNDR row is missed because each switching unit leaves a charge in the output that has the same
sign whichever its direction. Its four terms cost 52 to 61 dB each, and together with the noise
they give 44.5 to 47.3 dB; the datasheet gives each term at each corner. The static transfer is
straight (INL 0.03 unit at worst), so the error is dynamic. Thermal noise alone would allow about
80 dB and the gate line's gain noise about 77.5 dB, so the 80 dB stretch row is out of reach for the
noise as well.

Of the planted faults, the lines of two taps swapped at the array's ports fail the model's own
stopband, ready decoded without the settled flag fails the sequencer bench, the load header left on
in power-down fails the array leakage, and a misplaced via in the array's layout fails LVS. The
older fault that ties the tap-11 driver's power-down input to vss is no longer caught, because the
load header cuts every unit's supply in power-down; it is listed as an open miss.

![Frequency response at tt](doc/frequency_response_tt.png)

The frequency response of the whole circuit at tt with the extracted array, and that of the model
with the parameters that the same run extracted, against the designed weights with their
full-period hold (`make demo`, revision 431ba2f). The grey band is the stopband from fs/8 to fs/2
and the dashed line the specification's 40 dB.

## Set-up and use

The IP needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Yosys (with `read_slang`), Icarus
Verilog, Verilator, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout's Python
module in the Python that `PYTHON_EXE` names, and `signoff`, the project's sign-off tool. Python
3.11 with the packages of `requirements.txt` runs the scripts. Two commands do everything:

    make demo        # model bench at tt (about 14 minutes on one core): frequency response and the model's spectrum
    bash .ci/run     # installs the Python packages, builds everything, runs the tests and the sign-off

`.ci/run` calls `make test`, which runs the Python tests (`python3 -m pytest -q tests`),
`signoff run signoff/ventap_array.toml` and `signoff run signoff/ventap.toml`. The last line of a
sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every row
that failed is on the open list, `signoff/pending`, which CI prints with the reason of each.
`make all` builds the array netlist and its layout, the sequencer's gate netlist and d_cosim
library, and the bench stimuli under `build/`.

Longer runs are made by hand, outside CI, and their results are recorded in `doc/`:

    make crossed          # shortest benches at the crossed corners, writes doc/crossed_corners.rst
    make skew-mismatch    # skew bench at 10 mismatch seeds (tt) and the three corners, writes doc/tap_skew.rst
    make model-check STREAM=RUN MODEL=RUN   # the stream bench's bits through the model against the transistor stream
    make flow             # the sequencer through the kit's OpenROAD flow, outside signoff
    make plots SPEC=build/signoff/ventap/spec   # the datasheet's curves from a sign-off run

A whole CI run took 89.4 minutes pinned to two cores and 165.5 minutes of CPU (revision
431ba2f), over the aim of 150 CPU minutes; the run times are in "Run time". `make model-check` was
met at tt ("Model check").

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ventap.spice` (`ventap_dac`, `ventap_core`, `ventap`) |
| `rtl/` | the sequencer and its one-vector d_cosim wrapper |
| `model/` | the real-number model and its record testbench |
| `benches/` | ngspice decks, their post scripts, the model bench, the stimulus generator, the sequencer's Icarus bench, the flow bench and the plot scripts |
| `ventap/` | coefficient design, modulator, stimulus writers, spectral and time-domain measures, the model's runner and extraction, array generator and placement, crossed-corner and tap-skew reports |
| `layout/` | the array's klayout.db script and the script of its picture |
| `flow/` | the sequencer's synthesis for the ngspice benches and its OpenROAD flow configuration |
| `signoff/` | the IP's configuration with the locked limits, the array's own configuration, and the open list |
| `corners/` | the crossed-corner configuration |
| `tests/` | unit tests, `cases/` and `faults/` |
| `doc/` | datasheet, design review, design failures, run time, model check, crossed corners and tap skew |

`cells/ventap_array.spice` is generated by `python3 -m ventap.array_netlist` and is committed
with its generator. It holds the ring of 60 dummy units as drawn, every terminal on vss, so
that LVS matches. Every bench that holds the array simulates its extraction (capacitance only),
which `signoff` makes from the GDS that `make layout` writes under `build/`.
