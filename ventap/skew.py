"""Tap skew at the switch gates: delays from the clock edge to the crossing
of each tap's sp and sn, and their spread over the taps."""

import numpy as np


def crossings(times, values, level=0.0):
    """Times at which values pass through level, by linear interpolation,
    with +1 for a rising and -1 for a falling passage."""
    times = np.asarray(times, dtype=float)
    offset = np.asarray(values, dtype=float) - level
    if times.ndim != 1 or offset.shape != times.shape or times.size < 2:
        raise ValueError("times and values must be 1-D and of the same length, at least 2")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(offset)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")

    # a sample exactly on the level counts once, as the end of the interval before it
    above = offset > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    first, second = offset[index], offset[index + 1]
    share = first / (first - second)
    passed = times[index] + share * (times[index + 1] - times[index])
    directions = np.where(above[index + 1], 1, -1)
    return passed, directions


def clock_edges(times, clock, level):
    """Rising passages of the clock through level."""
    passed, directions = crossings(times, clock, level)
    return passed[directions > 0]


def tap_delays(times, edges, difference, bits):
    """Delay from each clock edge to the one passage of difference (sp - sn)
    through zero before the next edge. bits[n] is the data that the tap takes
    at edges[n], so edges holds one edge more than bits: 1 must give a rising
    passage and 0 a falling one. Returns the rising and the falling delays."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(bits) < 1 or edges.size != len(bits) + 1:
        raise ValueError("need one edge more than bits")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must increase")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    passed, directions = crossings(times, difference)
    rising, falling = [], []
    for edge, end, bit in zip(edges[:-1], edges[1:], bits):
        inside = (passed > edge) & (passed < end)
        if np.count_nonzero(inside) != 1:
            raise ValueError(f"{np.count_nonzero(inside)} gate crossings in the period after "
                             f"the edge at {edge:.4e} s, exactly one is expected")
        if directions[inside][0] != (1 if bit else -1):
            raise ValueError(f"the gates cross the wrong way after the edge at {edge:.4e} s")
        (rising if bit else falling).append(passed[inside][0] - edge)
    return np.array(rising), np.array(falling)


def _rms_spread(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def skew_figures(delays):
    """Spread over the taps, in ps. delays maps each tap to its (rising,
    falling) delays in s; each tap needs at least one of both."""
    if len(delays) < 2:
        raise ValueError("need at least two taps")
    rising, falling = [], []
    for tap, (up, down) in sorted(delays.items()):
        if len(up) == 0 or len(down) == 0:
            raise ValueError(f"tap {tap} lacks a rising or a falling delay")
        rising.append(np.mean(up))
        falling.append(np.mean(down))
    rising, falling = np.array(rising), np.array(falling)
    both = (rising + falling) / 2
    return {
        "skew_rms_ps": 1e12 * _rms_spread(both),
        "skew_rising_rms_ps": 1e12 * _rms_spread(rising),
        "skew_falling_rms_ps": 1e12 * _rms_spread(falling),
        "skew_peak_ps": 1e12 * float(np.abs(both - both.mean()).max()),
        "delay_rising_ps": 1e12 * float(rising.mean()),
        "delay_falling_ps": 1e12 * float(falling.mean()),
    }
