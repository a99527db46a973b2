"""Readers and time-domain measures for what the ngspice benches write."""

from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no header line starting with time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} lacks columns {missing}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} does not hold a table of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data[:, 0], {name: data[:, header.index(name)] for name in columns}


def read_values(path, names):
    """Values written as 'name value' lines, in the order asked for."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise ValueError(f"{path}: cannot read line {line!r}")
        try:
            found[parts[0]] = float(parts[1])
        except ValueError:
            raise ValueError(f"{path}: {parts[1]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {missing}")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path} holds a value that is not finite")
    return values


def read_point(path, columns):
    """Values of a wrdata file written from an operating point: a header of
    vector names, its first the plot's scale, and one row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"{path} does not hold a header and exactly one row")
    header = lines[0].split()
    missing = [name for name in columns if name not in header[1:]]
    if missing:
        raise ValueError(f"{path} lacks columns {missing}")
    try:
        row = [float(x) for x in lines[1].split()]
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    if len(row) != len(header):
        raise ValueError(f"{path} has {len(row)} values under {len(header)} names")
    if not np.all(np.isfinite(row)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: row[header.index(name, 1)] for name in columns}


def uniform(times, values, start, stop, step):
    """values resampled on a uniform grid from start to stop."""
    if start < times[0] or stop > times[-1] or not stop > start:
        raise ValueError(f"waveform from {times[0]:g} to {times[-1]:g} s does not cover "
                         f"{start:g} to {stop:g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    return grid, np.interp(grid, times, values)


def moving_average(times, values, window):
    """Average of values over the preceding window at every time from
    times[0] + window on, by trapezoidal integration."""
    steps = np.diff(times) * (values[1:] + values[:-1]) / 2
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    keep = times >= times[0] + window
    if not np.any(keep):
        raise ValueError("waveform is shorter than one averaging window")
    earlier = np.interp(times[keep] - window, times, integral)
    return times[keep], (integral[keep] - earlier) / window


def settling_time(times, values, final, tolerance, start, after):
    """Time from start until values enter final +- tolerance for good.

    The waveform must go on for at least `after` seconds past that entry,
    otherwise the settling is not shown and a ValueError is raised."""
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    if not times[-1] > start:
        raise ValueError("waveform ends before the start time")
    outside = np.nonzero((np.abs(values - final) > tolerance) & (times >= start))[0]
    if outside.size and outside[-1] == times.size - 1:
        raise ValueError("waveform ends outside the band")
    entry = times[outside[-1] + 1] if outside.size else start
    if times[-1] - entry < after:
        raise ValueError(f"waveform ends {1e9 * (times[-1] - entry):.1f} ns after the last "
                         f"entry into the band, {1e9 * after:.1f} ns are needed")
    return entry - start


def latch_faults(levels, rail, tolerance=0.1):
    """Names of the latch nodes whose level lies further than
    tolerance * rail from both rails, with their levels."""
    if not rail > 0:
        raise ValueError(f"rail must be positive, got {rail!r}")
    if not levels:
        raise ValueError("no latch node is given")
    faults = []
    for name, level in levels.items():
        if not np.isfinite(level):
            raise ValueError(f"{name} is not finite")
        if min(abs(level), abs(rail - level)) > tolerance * rail:
            faults.append((name, level))
    return faults


def fell_back_to_transient_op(log_text):
    """True where ngspice's operating point gave up and ran a transient one."""
    text = log_text.lower()
    return "transient op" in text or "source stepping failed" in text


def require_true_op(folder):
    """Stop a post script unless the run's log shows an operating point that
    ngspice found without falling back to a transient one."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    if fell_back_to_transient_op(log.read_text()):
        raise SystemExit("the operating point fell back to a transient one, so the state is not defined")


def require_reached(reached, stop):
    """Stop unless a transient ran to its stop time. A measure after an
    aborted transient fails and keeps its last value, so values read from
    such a run are not those of their states."""
    if not np.isfinite(reached) or not np.isfinite(stop) or stop <= 0:
        raise ValueError(f"cannot compare a transient end of {reached} with its stop {stop}")
    if reached < stop * (1 - 1e-5):
        raise ValueError(f"the transient stopped at {reached:.6e} s, before {stop:.6e} s")


def periodic_difference(times, values, start, period, count, step):
    """values from start over count periods, less the period just before
    start repeated, on a uniform grid of `step`. For a circuit in a periodic
    steady state before start, this is its response to what happens at start."""
    per_period = int(round(period / step))
    if per_period < 4 or abs(per_period * step - period) > 1e-6 * period:
        raise ValueError("step must divide the period into at least 4 samples")
    _, before = uniform(times, values, start - period, start, step)
    _, after = uniform(times, values, start, start + count * period, step)
    baseline = np.resize(before[:-1], after.size)
    return after - baseline


def value_at(times, values, at):
    """values interpolated at one time inside the waveform."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at:g} s lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    return float(np.interp(at, times, values))


def drift_before(times, values, at, window):
    """The largest deviation, with its sign, of values over the window that
    ends at `at` from their value there."""
    if not window > 0:
        raise ValueError(f"window must be positive, got {window!r}")
    return excursion(times, values, at - window, at, value_at(times, values, at))


def excursion(times, values, start, stop, reference):
    """The largest deviation from reference between start and stop, with its sign."""
    inside = (times >= start) & (times <= stop)
    if not np.any(inside) or start < times[0] or stop > times[-1]:
        raise ValueError(f"waveform does not cover {start:g} to {stop:g} s")
    deviations = values[inside] - reference
    return float(deviations[np.argmax(np.abs(deviations))])


def release_kick(times, line, release, window, after, before):
    """The gate line's largest excursion, with its sign, in the window after
    the drivers' release, and the line `after` the release, both against its
    level `before` the release."""
    asleep = value_at(times, line, release - before)
    kick = excursion(times, line, release, release + window, asleep)
    return kick, value_at(times, line, release + after) - asleep
