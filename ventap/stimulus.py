"""ngspice sources for the benches: bit streams and clocks."""

import numpy as np

from ventap import FS_HZ
from ventap.modulator import TONE_DBFS, TONE_HZ, modulate, tone

PERIOD_S = 1 / FS_HZ
EDGE_S = 50e-12
PAIRS_PER_LINE = 6
WARMUP = 1024


def _time(value):
    return f"{value * 1e9:.6f}n"


def _pwl_line(name, node_p, node_n, points):
    pairs = [f"{_time(t)} {v:.6g}" for t, v in points]
    lines = [f"{name} {node_p} {node_n} pwl("]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start: start + PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def _check_name(name):
    if not name or not name.lower().startswith("v") or any(c.isspace() for c in name):
        raise ValueError(f"source name must start with v and hold no spaces, got {name!r}")


def bit_points(bits, vdd, delay=0.0, phase=0.5, period=PERIOD_S, edge=EDGE_S):
    """PWL corners of a bit stream. Bit n is sampled by the rising clock edge
    at delay + n * period: it changes at delay + (n - 1 + phase) * period,
    with the edge centred on that time, and bit 0 holds from time zero."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not 0 < phase < 1:
        raise ValueError(f"phase must lie inside the period, got {phase}")
    if not 0 < edge < period:
        raise ValueError(f"edge of {edge} s does not fit a period of {period} s")
    if delay + phase * period - edge / 2 <= 0:
        raise ValueError("delay puts the first data edge before time zero")

    levels = bits * float(vdd)
    points = [(0.0, levels[0])]
    for n in np.flatnonzero(np.diff(bits)) + 1:
        middle = delay + (n - 1 + phase) * period
        points.append((middle - edge / 2, levels[n - 1]))
        points.append((middle + edge / 2, levels[n]))
    return points


def write_bit_source(path, name, node_p, node_n, bits, vdd, delay=0.0, phase=0.5,
                     period=PERIOD_S, edge=EDGE_S):
    """Write one PWL voltage source element (with + continuation lines) that
    plays bits at levels 0 and vdd."""
    _check_name(name)
    text = _pwl_line(name, node_p, node_n, bit_points(bits, vdd, delay, phase, period, edge))
    with open(path, "w") as handle:
        handle.write(text)
    return text


def clock_line(name, node_p, node_n, vdd, delay=0.0, period=PERIOD_S, edge=EDGE_S):
    """Free-running PULSE clock whose rising edges cross mid-rail at
    delay + n * period, with 50% duty."""
    _check_name(name)
    if delay < edge / 2:
        raise ValueError(f"delay must be at least half an edge ({edge / 2} s)")
    width = period / 2 - edge
    return (f"{name} {node_p} {node_n} pulse(0 {vdd:.6g} {_time(delay - edge / 2)} "
            f"{_time(edge)} {_time(edge)} {_time(width)} {_time(period)})\n")


def clock_points(cycles, vdd, delay=0.0, period=PERIOD_S, edge=EDGE_S):
    """PWL corners of a clock of a given count of cycles, low before and after."""
    if cycles < 1:
        raise ValueError(f"need at least one clock cycle, got {cycles}")
    if delay < edge / 2:
        raise ValueError(f"delay must be at least half an edge ({edge / 2} s)")
    points = [(0.0, 0.0)]
    for n in range(int(cycles)):
        rise = delay + n * period
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def write_clock_source(path, name, node_p, node_n, vdd, delay=0.0, period=PERIOD_S,
                       edge=EDGE_S, cycles=None):
    """Write a clock element: a PULSE source when cycles is None, otherwise
    a PWL source that stops low after the given count of cycles."""
    if cycles is None:
        text = clock_line(name, node_p, node_n, vdd, delay, period, edge)
    else:
        _check_name(name)
        text = _pwl_line(name, node_p, node_n, clock_points(cycles, vdd, delay, period, edge))
    with open(path, "w") as handle:
        handle.write(text)
    return text


def seeded_stream(count, seed, dbfs=TONE_DBFS, freq=TONE_HZ, fs=FS_HZ):
    """Modulator bits of the test tone. The seed draws the tone phase and the
    modulator runs WARMUP samples before the returned ones, so every stream
    starts from a settled loop and repeats exactly for the same seed."""
    if count < 1:
        raise ValueError(f"need at least one bit, got {count}")
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi)
    return modulate(tone(WARMUP + count, dbfs, freq, fs, phase))[WARMUP:]
