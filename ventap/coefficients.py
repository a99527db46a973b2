"""Tap weights of the FIR DAC, designed against the held response."""

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

from ventap import TAPS, UNITS

STOP_LOW = 1 / 8
STOP_HIGH = 1 / 2


def held_amplitude(weights, freqs):
    """Magnitude of the FIR with a full-period hold, freqs in units of fs."""
    weights = np.asarray(weights, dtype=float)
    taps = np.arange(len(weights))
    phasors = np.exp(-2j * np.pi * np.outer(freqs, taps))
    return np.abs(phasors @ weights) * np.abs(np.sinc(freqs))


def held_stopband_db(weights, points=20000):
    freqs = np.linspace(STOP_LOW, STOP_HIGH, points)
    peak = held_amplitude(weights, freqs).max()
    return 20 * np.log10(np.sum(weights) / peak)


def design_weights(taps=TAPS, units=UNITS, points=2000):
    """Symmetric non-negative integer weights summing to units, minimising
    the peak held stopband response by integer linear programming."""
    if taps % 2 or units % 2:
        raise ValueError("taps and units must both be even")
    half = taps // 2
    freqs = np.linspace(STOP_LOW, STOP_HIGH, points)

    # amplitude of a symmetric filter: twice the cosine sum over one half
    centre = (taps - 1) / 2
    basis = 2 * np.cos(2 * np.pi * np.outer(freqs, centre - np.arange(half)))
    basis *= np.sinc(freqs)[:, None]

    # variables: half the weights, then the peak bound
    column = -np.ones((points, 1))
    constraints = [
        LinearConstraint(np.hstack([basis, column]), -np.inf, 0),
        LinearConstraint(np.hstack([-basis, column]), -np.inf, 0),
        LinearConstraint(np.r_[np.ones(half), 0][None, :], units // 2, units // 2),
    ]
    cost = np.r_[np.zeros(half), 1.0]
    result = milp(
        cost,
        constraints=constraints,
        integrality=np.r_[np.ones(half), 0],
        bounds=Bounds(np.zeros(half + 1), np.r_[np.full(half, units // 2), np.inf]),
    )
    if not result.success:
        raise RuntimeError(f"weight design failed: {result.message}")
    first = np.rint(result.x[:half]).astype(int)
    return np.r_[first, first[::-1]]


if __name__ == "__main__":
    weights = design_weights()
    print(" ".join(str(w) for w in weights))
    print(f"held stopband {held_stopband_db(weights):.2f} dB")
