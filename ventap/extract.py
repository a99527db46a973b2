"""Parameters of the real-number model from short transistor runs."""

from pathlib import Path

import numpy as np

from ventap import TAPS, UNITS
from ventap.edge import tap_bit

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def read_columns(path, scale, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale,
    whose first column is the named scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    header = lines[0].split() if lines else []
    if not header or header[0] != scale:
        raise ValueError(f"{path} has no header line starting with {scale}")
    missing = [name for name in columns if name not in header[1:]]
    if missing:
        raise ValueError(f"{path} lacks columns {missing}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} does not hold a table of {len(header)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data[:, 0], {name: data[:, header.index(name, 1)] for name in columns}


def tap_weights(zeros, alone, resistance):
    """Unit current and the weights of all taps from static differential
    output voltages (outp - outn): zeros with every tap at 0, and alone
    mapping each driven tap to the level with that tap alone at 1. A tap's
    units moving to outp lower outp - outn by 2 * w * I_u * R, and the
    weights are scaled to sum to the array's units."""
    resistance = float(resistance)
    if not resistance > 0:
        raise ValueError(f"load resistance must be positive, got {resistance!r}")
    if not alone:
        raise ValueError("no tap was driven")
    steps = {}
    for tap, level in alone.items():
        if not 0 <= tap < TAPS:
            raise ValueError(f"tap {tap} is outside the delay line")
        step = (zeros - level) / resistance
        if not np.isfinite(step) or step <= 0:
            raise ValueError(f"tap {tap} does not move current to outp (step {step:g} A)")
        steps[tap] = step
    unit_current = sum(steps.values()) / (2 * UNITS)
    weights = np.zeros(TAPS)
    for tap, step in steps.items():
        weights[tap] = step / (2 * unit_current)
    return unit_current, weights


def check_level(static, pattern, weights, unit_current, tolerance=2.0):
    """Stop unless a run's static differential current matches its
    pattern's code within tolerance units, which catches a run that was
    swapped with another or read with the wrong sign."""
    expected = sum(units * (2 * tap_bit(pattern, tap, -1) - 1) for tap, units in weights.items())
    found = static / unit_current
    if not abs(found - expected) <= tolerance:
        raise ValueError(f"static level of {found:.2f} units where pattern {pattern} holds {expected}")


def charge_row(pattern, weights, first, last):
    """Coefficients of q0, qn, q1 and q2 in the charge that the units
    switching at edges first to last - 1 add to the integral of outp - outn.
    weights maps tap to units; n counts the neighbours of non-zero weight
    that switch at the same edge and y is the level after the edge."""
    total = sum(weights.values())
    if total <= 0:
        raise ValueError("the weights sum to zero")
    row = np.zeros(4)
    for edge in range(first, last):
        level = sum(units * (2 * tap_bit(pattern, tap, edge) - 1) for tap, units in weights.items()) / total
        switched = {tap for tap, units in weights.items()
                    if units > 0 and tap_bit(pattern, tap, edge) != tap_bit(pattern, tap, edge - 1)}
        for tap in switched:
            neighbours = len(switched & {tap - 1, tap + 1})
            row += weights[tap] * np.array([1.0, neighbours, level, abs(level)])
    return row


def transition_charges(rows, charges):
    """q0, qn, q1 and q2 (C per switching unit) from four patterns' charge
    rows and measured charges."""
    rows = np.asarray(rows, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if rows.shape != (4, 4) or charges.shape != (4,):
        raise ValueError("four patterns of four coefficients each are needed")
    if not np.all(np.isfinite(rows)) or not np.all(np.isfinite(charges)):
        raise ValueError("charge rows and charges must be finite")
    if np.linalg.cond(rows) > 1e6:
        raise ValueError("the patterns do not separate q0, qn, q1 and q2")
    return np.linalg.solve(rows, charges)


def tap_delays(patterns, weights):
    """Delay of every tap, the mean of its rising and falling delays over
    the given patterns, each mapping tap to (rising, falling); taps without
    units take the mean of the others."""
    driven = [tap for tap in range(TAPS) if weights[tap] > 0]
    if not patterns:
        raise ValueError("no pattern gives delays")
    for delays in patterns:
        if set(delays) != set(driven):
            raise ValueError("delays must cover exactly the taps that carry units")
    result = np.zeros(TAPS)
    for tap in driven:
        result[tap] = np.mean([(np.mean(delays[tap][0]) + np.mean(delays[tap][1])) / 2 for delays in patterns])
    mean = result[driven].mean()
    result[[tap for tap in range(TAPS) if tap not in driven]] = mean
    return result


def delay_spread(delays, weights):
    """rms deviation of the delays of the taps that carry units from their mean."""
    driven = np.asarray(weights) > 0
    values = np.asarray(delays)[driven]
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def dominant_pole(freqs, response):
    """Time constant of a response's dominant pole, 1 / (2 pi f) at the
    frequency where its phase has fallen by 45 degrees from the lowest
    frequency's, interpolated in log frequency. A slow doublet far below
    the pole barely moves that point, where it would bend a fit of the low
    frequencies. The magnitude there must lie near 1 / sqrt(2) of the
    lowest frequency's, as a single pole's does."""
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != response.shape or freqs.size < 3:
        raise ValueError("freqs and response must be 1-d arrays of the same length, three or more")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("freqs must increase and the response must be finite and non-zero")
    relative = response / response[0]
    phase = np.unwrap(np.angle(relative))
    past = np.nonzero(phase < -np.pi / 4)[0]
    if not past.size or past[0] == 0:
        raise ValueError("the phase does not fall through 45 degrees inside the frequencies")
    index = past[0]
    share = (-np.pi / 4 - phase[index - 1]) / (phase[index] - phase[index - 1])
    log_freq = np.log(freqs[index - 1]) + share * np.log(freqs[index] / freqs[index - 1])
    magnitude = np.exp(np.log(abs(relative[index - 1])) + share * np.log(abs(relative[index]) / abs(relative[index - 1])))
    if not 0.6 < magnitude < 0.8:
        raise ValueError(f"the magnitude at 45 degrees is {magnitude:.3f} of its low value, so the response is not one dominant pole")
    return float(1 / (2 * np.pi * np.exp(log_freq)))


def band_power(freqs, density, low, high):
    """Integral of density squared from low to high, each segment taken as
    a power law between its ends, so that flicker noise integrates exactly."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2:
        raise ValueError("freqs and density must be 1-d arrays of the same length")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("freqs must increase and the density must be positive and finite")
    if not freqs[0] <= low * (1 + 1e-9) or not freqs[-1] >= high * (1 - 1e-9) or not high > low:
        raise ValueError(f"the density from {freqs[0]:g} to {freqs[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.concatenate([[low], freqs[(freqs > low) & (freqs < high)], [high]])
    spectrum = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density ** 2)))
    total = 0.0
    for (f1, f2), (s1, s2) in zip(zip(grid[:-1], grid[1:]), zip(spectrum[:-1], spectrum[1:])):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def resistor_noise_ratio(density, resistance, celsius):
    """Measured noise density of a resistor over its thermal noise sqrt(4kTR)."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance!r}")
    return float(density / np.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance))


def gain_noise(freqs, loaded, balanced, level, low, high):
    """Relative gain noise density, averaged from low to high, from the
    output noise with the full differential level `level` on the outputs
    and at code 0, where the gate line's noise cancels."""
    if not level != 0:
        raise ValueError("the loaded run has no differential level")
    excess = band_power(freqs, loaded, low, high) - band_power(freqs, balanced, low, high)
    if not excess > 0:
        raise ValueError("the loaded output is not noisier than the balanced one")
    return float(np.sqrt(excess / (high - low)) / abs(level))


def wake_error(residue, after, line_tau, gain_per_volt):
    """Relative gain error at the drivers' release, traced back along the
    line's time constant from the line's residue (V) `after` seconds later."""
    if not line_tau > 0:
        raise ValueError(f"line time constant must be positive, got {line_tau!r}")
    return float(-gain_per_volt * residue * np.exp(after / line_tau))


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("the values must be finite and there must be at least one")
    return max(values, key=abs)


def held_waveform(averages, period, start=0.0):
    """A waveform that holds each per-clock average over its own clock, so
    that measures written for transient outputs read a model's record
    unchanged."""
    averages = np.asarray(averages, dtype=float)
    if averages.ndim != 1 or averages.size < 1 or not np.all(np.isfinite(averages)):
        raise ValueError("the record must be a finite 1-d array")
    margin = 1e-6 * period
    clocks = start + period * np.arange(averages.size)
    times = np.column_stack([clocks + margin, clocks + period - margin]).ravel()
    times[0], times[-1] = start, start + period * averages.size
    return times, np.repeat(averages, 2)
