"""Gain and offset against the transition density of repeating streams."""

import numpy as np

from ventap import FS_HZ

STREAMS = {"dense": "1110", "sparse": "11111100", "dense_zero": "1100", "sparse_zero": "11110000"}
WINDOW_CLOCKS = 8
# a last step this small is settled, and no extrapolation is tried on it
SETTLED_A = 1e-9


def stream_statistics(bits):
    """Mean and transitions per clock of a stream repeated without end."""
    if not bits or set(bits) - {"0", "1"}:
        raise ValueError(f"a stream is a non-empty string of 0 and 1, got {bits!r}")
    values = np.array([int(bit) for bit in bits])
    transitions = np.count_nonzero(values != np.roll(values, 1))
    return float(values.mean()), transitions / values.size


def period_means(times, values, start, length, count):
    """Mean of values over each of count consecutive whole periods of
    `length` seconds from start, by trapezoidal integration."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size != values.size or times.size < 2:
        raise ValueError("times and values must be waveforms of one length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise ValueError("values are not finite or times do not rise")
    if not length > 0 or count < 1:
        raise ValueError(f"need a positive period and at least one, got {length!r} and {count!r}")
    bounds = start + length * np.arange(count + 1)
    # the simulator's last point may fall a hair short of its stop time
    if bounds[0] < times[0] or bounds[-1] > times[-1] + 1e-6 * length:
        raise ValueError(f"waveform from {times[0]:g} to {times[-1]:g} s does not cover "
                         f"{count} periods from {start:g} s")
    bounds[-1] = min(bounds[-1], times[-1])
    integral = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    at = np.interp(bounds, times, integral)
    return np.diff(at) / np.diff(bounds)


def settled_mean(means, tolerance):
    """Final value of period means that approach it exponentially, by
    Aitken's extrapolation over the last three, with the change that the
    extrapolation adds to the last mean. Means whose last step is within
    tolerance are taken as settled."""
    means = np.asarray(means, dtype=float)
    if means.size < 3 or not np.all(np.isfinite(means)):
        raise ValueError("extrapolation needs at least three finite period means")
    first, second, third = means[-3:]
    step, previous = third - second, second - first
    if abs(step) <= tolerance:
        return float(third), 0.0
    ratio = step / previous if previous != 0 else np.inf
    if not 0 <= ratio < 1:
        raise ValueError(f"period means {first:g}, {second:g}, {third:g} do not settle "
                         "monotonically, so they cannot be extrapolated")
    final = third + step * ratio / (1 - ratio)
    return float(final), float(final - third)


def density_terms(outputs):
    """Relative gain change and output offset per unit of transition density.

    outputs maps (mean, density) of a stream to its settled mean output. Two
    streams of one nonzero output level and two of zero level (mean 0.5) at
    the same two densities are needed. The gain at density d is
    gain(0) * (1 + slope * d) and the offset is offset(0) + offset slope * d."""
    try:
        points = {(float(mean), float(density)): float(value)
                  for (mean, density), value in outputs.items()}
    except (TypeError, ValueError):
        raise ValueError("outputs must map (mean, density) pairs to numbers") from None
    if len(points) != 4 or not all(np.isfinite(value) for value in points.values()):
        raise ValueError(f"four streams with finite outputs are needed, got {len(points)}")
    densities = sorted({density for _, density in points})
    levels = sorted({mean for mean, _ in points})
    if len(densities) != 2 or len(levels) != 2 or 0.5 not in levels:
        raise ValueError("streams must form two levels, one of them mean 0.5, at two densities")
    level = levels[0] if levels[1] == 0.5 else levels[1]
    low, high = densities

    offset_slope = (points[(0.5, high)] - points[(0.5, low)]) / (high - low)
    signal = {density: points[(level, density)] - points[(0.5, density)] for density in densities}
    signal_slope = (signal[high] - signal[low]) / (high - low)
    signal_zero = signal[low] - signal_slope * low
    if signal_zero == 0:
        raise ValueError("the nonzero-level streams give no signal")
    return signal_slope / signal_zero, offset_slope


def stream_output(times, current, period, extrapolate=True, window_clocks=WINDOW_CLOCKS,
                  tolerance=SETTLED_A):
    """Settled mean of an output over whole windows from half a clock in, the
    first window left out as the start's own transient.

    Returns the mean, the change that the extrapolation made to the last
    window's mean (without extrapolation, the last window's step), the ratio
    of successive steps and how far the same extrapolation one window
    earlier lands from the mean (both None where nothing was extrapolated)."""
    length = window_clocks * period
    count = int(np.floor((times[-1] - period / 2) / length + 1e-6))
    if count < 4:
        raise ValueError(f"the run holds {max(count, 0)} whole windows of {window_clocks} clocks, 4 are needed")
    means = period_means(times, current, period / 2, length, count)[1:]
    if not extrapolate:
        return float(means[-1]), float(means[-1] - means[-2]), None, None
    final, change = settled_mean(means, tolerance)
    if change == 0:
        return final, 0.0, None, None
    steps = np.diff(means[-3:])
    spread = float(settled_mean(means[:-1], tolerance)[0] - final) if means.size > 3 else None
    return final, change, float(steps[1] / steps[0]), spread


def unit_transitions(bits, weights):
    """Share of the units that switch at each clock, the first bit taken as
    the stream's state before it."""
    bits = np.asarray(bits, dtype=int)
    weights = np.asarray(weights, dtype=float)
    changes = np.abs(np.diff(bits, prepend=bits[:1]))
    return np.convolve(changes, weights)[: bits.size] / weights.sum()


def density_sndr_db(gain_slope, time_constant, count=65536, seed=1, fs=FS_HZ):
    """In-band SNDR of the designed filter's output at the test tone when its
    gain follows the share of units switching, through a line that settles
    with time_constant (zero for an instant gain)."""
    # the spectrum's and the modulator's modules load scipy, which the post
    # script does not need
    from scipy.signal import lfilter

    from ventap.spectra import _designed_weights, sndr_db
    from ventap.stimulus import seeded_stream

    if not np.isfinite(gain_slope) or not time_constant >= 0:
        raise ValueError(f"need a finite gain slope and a time constant of at least 0, "
                         f"got {gain_slope!r} and {time_constant!r}")
    weights = _designed_weights()
    bits = seeded_stream(count + weights.size, seed)
    levels = np.convolve(2 * bits - 1, weights)[: bits.size]
    density = unit_transitions(bits, weights)
    if time_constant > 0:
        decay = np.exp(-1 / (fs * time_constant))
        density = lfilter([1 - decay], [1, -decay], density, zi=[decay * density[0]])[0]
    return sndr_db(levels * (1 + gain_slope * density), lead_in=weights.size, fs=fs)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="in-band SNDR of the test tone with a gain that follows the transition density")
    parser.add_argument("gain_ppm", type=float, nargs="+", help="relative gain change per unit of density, ppm")
    parser.add_argument("--time-constant-ns", type=float, default=0.0, help="the gate line's settling")
    arguments = parser.parse_args()
    for gain in arguments.gain_ppm:
        sndr = density_sndr_db(1e-6 * gain, 1e-9 * arguments.time_constant_ns)
        print(f"{gain:.0f} ppm: {sndr:.2f} dB")
