"""Writes the stimulus and initial-condition files that the benches include.

Run by make as `python3 -m benches.stimuli build/stim GATES`, GATES being the
sequencer's gate netlist; every file it writes is generated and is rebuilt
from this script."""

import sys
from pathlib import Path

import numpy as np

from ventap import TAPS
from ventap.seq_latches import nodeset_lines, reset_latches
from ventap.stimulus import PERIOD_S, seeded_stream, write_bit_source

STREAM_SEED = 1
STREAM_PERIODS = 180
STREAM_VDD = 1.2
RECORD_FROM_PERIOD = 40

# slave nodes of a delay-line flip-flop and their level when it holds a 1; the
# master is left to follow its input, which it does while the clock is low
FLOP_NODES = {"s": 1, "sb": 0}


def flop_conditions(states, vdd_expression="vdd", card=".ic"):
    """.ic lines (or .nodeset lines) that set each flip-flop of the named
    delay lines to a bit."""
    lines = []
    for prefix, bits in states:
        for tap, bit in enumerate(bits):
            for node, level in FLOP_NODES.items():
                value = vdd_expression if level == bit else "0"
                lines.append(f"{card} v({prefix}.xff{tap}.{node})={{{value}}}")
    return "\n".join(lines) + "\n"


def skew_start():
    """Delay-line state of the skew bench: tap k holds (k + 1) mod 2, so with
    bit n of din at n mod 2, tap k holds (k + n) mod 2 after edge n."""
    return [(tap + 1) % 2 for tap in range(TAPS)]


def pd_latch_names(gates_text):
    """Latch nodes of both copies in the pd bench, as its wrdata of all
    vectors names them: the delay lines' masters and slaves, and the
    sequencers' latches."""
    names = []
    for copy in ("xa", "xb"):
        names += [f"{copy}.xcore.xdline.xff{tap}.{node}" for tap in range(TAPS) for node in ("m", "mb", "s", "sb")]
        names += [f"{copy}.xseq.{instance}.{node}" for instance, node, _ in reset_latches(gates_text)]
    return names


def main(folder, gates):
    folder = Path(folder)
    gates_text = Path(gates).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    zeros, ones = [0] * TAPS, [1] * TAPS

    (folder / "impulse_ic.inc").write_text(flop_conditions([("xdut.xdline", ones)]))
    # the wake bench also starts its gate line from 0 V
    (folder / "wake_ic.inc").write_text(
        flop_conditions([("xdut.xdline", ones)]) + ".ic v(xdut.xdac.vb)=0\n")
    # the pd bench reads an operating point, so its states are only a guess;
    # the sequencer's flip-flops get their reset state, because with only
    # the delay line set the operating point followed unrelated netlist changes
    (folder / "pd_nodeset.inc").write_text(
        flop_conditions([("xa.xcore.xdline", ones), ("xb.xcore.xdline", zeros)], card=".nodeset")
        + nodeset_lines("xa.xseq", gates_text) + nodeset_lines("xb.xseq", gates_text))
    (folder / "pd_latches.txt").write_text("\n".join(pd_latch_names(gates_text)) + "\n")
    (folder / "skew_ic.inc").write_text(flop_conditions(
        [("xdut.xdline", skew_start())]))

    # model bench edge runs: every pattern repeats within four bits, so tap k starts
    # from start(k mod 4), which the bench sets per pattern
    with open(folder / "edge_ic.inc", "w") as handle:
        for tap in range(TAPS):
            for node, level in FLOP_NODES.items():
                value = f"vdd*start{tap % 4}" if level else f"vdd*(1-start{tap % 4})"
                handle.write(f".ic v(xdut.xdline.xff{tap}.{node})={{{value}}}\n")

    # the first TAPS bits are already in the delay line when the run starts
    bits = seeded_stream(TAPS + STREAM_PERIODS, STREAM_SEED)
    history, played = bits[:TAPS], bits[TAPS:]
    (folder / "stream_ic.inc").write_text(flop_conditions(
        [("xdut.xdline", history[::-1])]))
    write_bit_source(folder / "stream_din.inc", "vdin", "din_src", "0", played,
                     STREAM_VDD, delay=PERIOD_S / 2)
    stop = PERIOD_S / 2 + STREAM_PERIODS * PERIOD_S
    with open(folder / "stream_din.inc", "a") as handle:
        handle.write(f".csparam stream_stop={stop:.6e}\n")
        handle.write(f".csparam record_start={RECORD_FROM_PERIOD * PERIOD_S:.6e}\n")
    np.savetxt(folder / "stream_bits.txt", played, fmt="%d",
               header=f"seed {STREAM_SEED}, bit n is sampled at {PERIOD_S / 2:.6e} + n * period")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: stimuli.py FOLDER GATES")
    main(sys.argv[1], sys.argv[2])
