"""Charge per transition read from a stream run, by a least-squares fit."""

from dataclasses import dataclass

import numpy as np

from ventap import FS_HZ
from ventap.spectra import _period_averages, stream_inputs

FREE_TAPS = 30
TRANSITION_LAGS = 3


@dataclass
class TransitionFit:
    transition_s: float
    unit_step: float
    linear_rms: float
    residual_rms: float


def switching_units(bits, weights):
    """Units that change side at the start of each period: tap k holds
    bits[n - k] in period n, so it switches where that bit differs from the
    one before it."""
    changes = np.abs(np.diff(bits, prepend=bits[0]))
    return np.convolve(changes, weights)[: bits.size]


def transition_fit(times, output, bits, start, period=1 / FS_HZ, weights=None,
                   free_taps=FREE_TAPS, lags=TRANSITION_LAGS):
    """Fit the period averages of an output that rises by one unit step for
    each unit at one, with free linear taps on the bits and a term in the
    count of switching units (with a few lags, for the load pole's spill).

    transition_s is the rise-fall asymmetry of one unit that the summed
    transition term implies: positive when a unit's edge towards one lags its
    edge towards zero. unit_step is the fitted step of one unit, from the sum
    of the free taps over the units of the weights."""
    times, output, bits, start, period, weights = stream_inputs(times, output, bits, start, period, weights)
    for name, count in (("free taps", free_taps), ("lags", lags)):
        if int(count) != count or count < 1:
            raise ValueError(f"{name} must be a positive whole number, got {count!r}")

    measured = _period_averages(times, output, start, period)
    switching = switching_units(bits, weights)

    first = max(free_taps - 1, weights.size + lags - 1)
    last = min(measured.size, bits.size)
    regressors = 1 + free_taps + lags
    if last - first < 4 * regressors:
        raise ValueError(
            f"stream too short: {max(last - first, 0)} usable periods for "
            f"{regressors} regressors, need {4 * regressors}")
    rows = np.arange(first, last)

    linear = np.column_stack([np.ones(rows.size)] + [bits[rows - j] for j in range(free_taps)])
    spill = np.column_stack([switching[rows - j] for j in range(lags)])
    target = measured[rows]

    linear_coefficients = np.linalg.lstsq(linear, target, rcond=None)[0]
    linear_rms = float(np.sqrt(np.mean((target - linear @ linear_coefficients) ** 2)))

    full = np.hstack([linear, spill])
    coefficients = np.linalg.lstsq(full, target, rcond=None)[0]
    residual_rms = float(np.sqrt(np.mean((target - full @ coefficients) ** 2)))

    unit_step = coefficients[1: 1 + free_taps].sum() / weights.sum()
    if unit_step <= 0:
        raise ValueError("output does not rise with the bits, so the unit step is not positive")

    # a late edge towards one loses unit_step times the lag of area, a late
    # edge towards zero gains it, so their common part is half the difference
    charge = coefficients[1 + free_taps:].sum() * period
    return TransitionFit(float(-2 * charge / unit_step), float(unit_step), linear_rms, residual_rms)
