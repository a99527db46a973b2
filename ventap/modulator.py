"""Second-order 1-bit delta-sigma modulator and its test tone."""

import numpy as np

from ventap import FS_HZ

TONE_HZ = 250e3
TONE_DBFS = -6.0


def tone(count, dbfs=TONE_DBFS, freq=TONE_HZ, fs=FS_HZ, phase=0.0):
    """Sine samples at fs, amplitude in dB relative to a full scale of 1."""
    if count < 1:
        raise ValueError(f"tone needs at least one sample, got {count}")
    amplitude = 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * freq / fs * np.arange(count) + phase)


def modulate(x):
    """Bits (0 or 1) of a Boser-Wooley modulator, two delaying integrators
    with gains of one half, for input samples in [-1, 1]."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("modulator input must be a non-empty 1-D array")
    if not np.all(np.isfinite(x)):
        raise ValueError("modulator input holds NaN or infinite samples")
    if np.any(np.abs(x) > 1):
        raise ValueError("modulator input must lie in [-1, 1]")

    first = second = 0.0
    bits = np.empty(x.size, dtype=np.int8)
    for n, sample in enumerate(x.tolist()):
        feedback = 1.0 if second >= 0 else -1.0
        bits[n] = feedback > 0
        first, second = first + 0.5 * (sample - feedback), second + 0.5 * (first - feedback)
    return bits.astype(int)
