"""Gate-line figures of a release that follows a long awake phase."""

import numpy as np

from ventap.benchdata import settling_time, value_at

BAND = 0.5e-3
BEFORE = 1e-9
# the boost switch opens within its 50 ps edge; held is read once it has
DETACHED = 5e-9
# the second run starts from the awake operating point, which must be where
# the packet left the line and the replica's gate
CONTINUITY = 0.1e-3


def _waveform(times, line, held):
    times, line, held = (np.asarray(values, dtype=float) for values in (times, line, held))
    if not (times.ndim == line.ndim == held.ndim == 1) or not (times.size == line.size == held.size):
        raise ValueError("times, line and held must be waveforms of one length")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("a waveform needs at least two points at rising times")
    if not (np.all(np.isfinite(line)) and np.all(np.isfinite(held))):
        raise ValueError("a waveform holds a value that is not finite")
    return times, line, held


def release_figures(packet, rewake_run, release, boost_end, rewake):
    """Figures of a wake, a packet and a second release.

    packet and rewake_run are (times, line, held) of the two runs; the first
    starts asleep and is released at `release`, the second starts from the
    packet's end with the power-down and is released at `rewake`. The offset
    at the second release is taken against the line asleep before the first,
    and its settling against the second run's final value."""
    times, line, held = _waveform(*packet)
    later, line_later, held_later = _waveform(*rewake_run)
    if not times[0] < release < boost_end < times[-1] - DETACHED or not later[0] < rewake < later[-1]:
        raise ValueError("events lie outside their runs or out of order")

    for name, end, start in (("line", line[-1], line_later[0]), ("held", held[-1], held_later[0])):
        if abs(start - end) > CONTINUITY:
            raise ValueError(f"the second run starts with {name} {1e3 * (start - end):.3f} mV "
                             "away from the packet's end")

    asleep = value_at(times, line, release - BEFORE)
    after = later >= rewake
    held_start = value_at(times, held, boost_end + DETACHED)
    return {
        "line_asleep_v": asleep,
        "line_awake_mv": 1e3 * (line[-1] - asleep),
        "rewake_offset_mv": 1e3 * (value_at(later, line_later, rewake - BEFORE) - asleep),
        "rewake_settled_ns": 1e9 * settling_time(later[after], line_later[after], line_later[-1],
                                                 BAND, rewake, 0),
        "held_drift_mv": 1e3 * (held[-1] - held_start),
        "held_offset_mv": 1e3 * (held[-1] - line[-1]),
    }
