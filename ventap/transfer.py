"""Static transfer of the differential output at settled codes."""

import re
from pathlib import Path

import numpy as np

from ventap import UNITS

# taps held at one in the lower half of the range, 16 units apart; the upper
# half takes their complements, so each code has its mirror
LOWER_STATES = [(), (4, 8), (3, 7, 11), (6, 10, 11), (4, 10, 11, 12), (3, 9, 10, 11, 12),
                (8, 10, 11, 12, 13)]


def states(taps):
    """Tap sets of every state, lower half then the complements from the middle up."""
    upper = [tuple(t for t in taps if t not in state) for state in reversed(LOWER_STATES)]
    return [tuple(state) for state in LOWER_STATES] + upper


def state_label(state, taps):
    """One number for a tap set: bit i stands for the i-th driven tap."""
    return sum(1 << index for index, tap in enumerate(taps) if tap in state)


def ones(state, weights):
    return sum(weights[tap] for tap in state)


def inl_figures(units_on, levels):
    """Largest INL and its odd part, in units, against the line through the
    two ends. units_on[i] units are steered to the one side at levels[i];
    both ends (0 and UNITS) must be present, and every code's mirror for the
    odd part."""
    units_on = np.asarray(units_on, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if units_on.ndim != 1 or units_on.shape != levels.shape or units_on.size < 3:
        raise ValueError("need at least three codes, each with one level")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    if np.unique(units_on).size != units_on.size and not _repeats_are_middle(units_on):
        raise ValueError("a code other than the middle one appears twice")
    ends = [np.flatnonzero(units_on == end) for end in (0, UNITS)]
    if any(found.size != 1 for found in ends):
        raise ValueError(f"both ends, 0 and {UNITS} units, must be present once")
    low, high = levels[ends[0][0]], levels[ends[1][0]]
    step = (high - low) / UNITS
    if not abs(step) > 0:
        raise ValueError("the two ends give the same level")
    inl = (levels - low - step * units_on) / step

    odd = []
    for code, value in zip(units_on, inl):
        mirror = np.flatnonzero(units_on == UNITS - code)
        if mirror.size == 0:
            raise ValueError(f"code {code:g} has no mirror code {UNITS - code:g}")
        odd.append((value - inl[mirror].mean()) / 2)
    return {
        "inl_units": float(np.abs(inl).max()),
        "inl_odd_units": float(np.abs(odd).max()),
        "step_mv": 1e3 * float(step),
    }


def _repeats_are_middle(units_on):
    values, counts = np.unique(units_on, return_counts=True)
    return np.all(values[counts > 1] == UNITS / 2)


def driver_weights(top_text):
    """Units of each driven tap, from the driver instances of the top netlist."""
    found = re.findall(r"^xdrv(\d+) .* ventap_driver units=(\d+)\b", top_text, re.MULTILINE)
    if not found:
        raise ValueError("the top netlist holds no driver instances")
    return {int(tap): int(units) for tap, units in found}


def read_states(path, labels):
    """Differential output of each state from the transfer bench's rows
    'stateN label level plot'. Every state must appear once, in order, with
    its expected label and an operating point of its own."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != len(labels):
        raise ValueError(f"{path} holds {len(rows)} states, {len(labels)} expected")
    levels, plots = [], []
    for number, (row, label) in enumerate(zip(rows, labels)):
        if len(row) != 4 or row[0] != f"state{number}":
            raise ValueError(f"{path}: cannot read row {' '.join(row)!r} as state{number}")
        try:
            read_label, level = float(row[1]), float(row[2])
        except ValueError:
            raise ValueError(f"{path}: state{number} holds a value that is not a number") from None
        if read_label != label:
            raise ValueError(f"{path}: state{number} set taps {read_label:g}, {label} expected")
        if not np.isfinite(level):
            raise ValueError(f"{path}: state{number} level is not finite")
        levels.append(level)
        plots.append(row[3])
    if len(set(plots)) != len(plots):
        raise ValueError(f"{path}: two states share one operating point, so one of them failed")
    return np.array(levels)
