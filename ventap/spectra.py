"""Spectral figures of the benches: stopband, stream error and SNDR."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import firwin
from scipy.signal.windows import blackmanharris

from ventap import FS_HZ, TAPS
from ventap.coefficients import STOP_HIGH, STOP_LOW, design_weights, held_amplitude
from ventap.modulator import TONE_HZ

BAND_HZ = 1e6
SIGNAL_HALF_WIDTH = 5
DC_BINS = 6
LOWPASS_TAPS = 129
LOWPASS_RATIO = 1 / 32


def _waveform(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _ratio_db(dc, peak):
    if dc == 0:
        raise ValueError("response has no DC value, so no stopband figure")
    if peak == 0:
        return np.inf
    return float(20 * np.log10(dc / peak))


def impulse_stopband_db(response, dt, fs=FS_HZ):
    """Stopband of a uniformly sampled continuous-time impulse response.

    The figure is the DC magnitude over the largest magnitude from fs/8 to
    fs/2, in dB, positive when the stopband is lower than DC."""
    response = _waveform("impulse response", response, 2)
    dt = _positive("dt", dt)
    fs = _positive("fs", fs)
    if dt * fs > 0.25:
        raise ValueError(f"dt of {dt:g} s gives fewer than 4 samples a clock period")

    # zero padding to at least 16 times the record and fs/1024 resolution
    length = max(16 * response.size, int(np.ceil(1024 / (fs * dt))))
    length = 1 << (length - 1).bit_length()
    spectrum = np.abs(np.fft.rfft(response, length))
    freqs = np.fft.rfftfreq(length, dt)
    band = (freqs >= STOP_LOW * fs) & (freqs <= STOP_HIGH * fs)

    # the band edges are evaluated exactly, since they rarely fall on a bin
    times = dt * np.arange(response.size)
    edges = np.array([STOP_LOW, STOP_HIGH]) * fs
    edge_values = np.abs(np.exp(-2j * np.pi * np.outer(edges, times)) @ response)

    peak = max(spectrum[band].max(initial=0), edge_values.max())
    return _ratio_db(abs(response.sum()), peak)


def response_db(response, dt, freqs):
    """Magnitude of a uniformly sampled continuous-time impulse response at
    freqs (Hz), in dB relative to its DC value."""
    response = _waveform("impulse response", response, 2)
    dt = _positive("dt", dt)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or not np.all(np.isfinite(freqs)):
        raise ValueError("freqs must be a finite 1-d array")
    dc = response.sum()
    if dc == 0:
        raise ValueError("response has no DC value")
    times = dt * np.arange(response.size)
    magnitude = np.abs(np.exp(-2j * np.pi * np.outer(freqs, times)) @ response) / abs(dc)
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def designed_response_db(freqs, fs=FS_HZ):
    """The designed weights with their full-period hold, in dB relative to DC."""
    weights = _designed_weights()
    magnitude = held_amplitude(weights, np.asarray(freqs, dtype=float) / fs) / np.sum(weights)
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def tap_differences(points):
    """Tap values from 25 static operating points: all taps at zero, then
    each tap alone at one. Returns each point less the all-zero point."""
    points = _waveform("operating points", points, 1)
    if points.size != TAPS + 1:
        raise ValueError(f"need {TAPS + 1} operating points, got {points.size}")
    return points[1:] - points[0]


def taps_stopband_db(currents, points=20001):
    """Stopband of the held FIR whose tap values are the given currents
    (or any quantity linear in them), with each tap's sinc of its held pulse."""
    currents = _waveform("tap currents", currents, 1)
    if currents.size != TAPS:
        raise ValueError(f"need {TAPS} tap currents, got {currents.size}")
    freqs = np.linspace(STOP_LOW, STOP_HIGH, points)
    peak = held_amplitude(currents, freqs).max()
    return _ratio_db(abs(currents.sum()), peak)


@lru_cache(maxsize=1)
def _designed_weights():
    return design_weights()


@dataclass
class StreamFit:
    error_db: float
    gain: float
    delay: float


def _period_averages(times, values, start, period):
    count = int(np.floor((times[-1] - start) / period + 1e-9))
    if start < times[0] - 1e-15 or count < 1:
        raise ValueError("output waveform does not cover the stream start")
    steps = np.diff(times) * (values[1:] + values[:-1]) / 2
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    edges = start + period * np.arange(count + 1)
    return np.diff(np.interp(edges, times, integral)) / period


def stream_inputs(times, output, bits, start, period, weights):
    """Checked arrays of a stream run: output against strictly increasing
    times, bits of 0 or 1, and the designed weights where none are given."""
    times = _waveform("output times", times, 2)
    output = _waveform("output", output, 2)
    if times.size != output.size:
        raise ValueError(f"{times.size} times but {output.size} output samples")
    if np.any(np.diff(times) <= 0):
        raise ValueError("output times must increase strictly")
    bits = _waveform("bits", bits, 1)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    period = _positive("period", period)
    try:
        start = float(start)
    except (TypeError, ValueError):
        raise ValueError(f"start must be a number, got {start!r}") from None
    if weights is None:
        weights = _designed_weights()
    weights = _waveform("weights", weights, 1)
    return times, output, bits, start, period, weights


def stream_fit(times, output, bits, start, period=1 / FS_HZ, weights=None,
               delay_range=(-2.0, 6.0), lowpass_taps=LOWPASS_TAPS):
    """Compare a transient output with the designed filter of its bit stream.

    bits[n] is the bit held by the first tap from start + n * period at zero
    delay. The output is averaged over each clock period, both sequences are
    low-pass filtered to fs/32, and the reference is fitted in gain and in
    delay (in periods, within delay_range). error_db is the residual power
    over the fitted reference power."""
    times, output, bits, start, period, weights = stream_inputs(times, output, bits, start, period, weights)
    low, high = delay_range
    if not low < high:
        raise ValueError(f"delay range {delay_range} is empty")

    measured = _period_averages(times, output, start, period)
    levels = np.convolve(2 * bits - 1, weights)[: bits.size]

    # one index window for every candidate delay, so that costs compare
    first = weights.size - 1 + int(np.floor(high)) + 1
    last = min(measured.size, bits.size + int(np.floor(low)))
    if int(lowpass_taps) != lowpass_taps or lowpass_taps < 3 or lowpass_taps % 2 == 0:
        raise ValueError(f"lowpass taps must be an odd count of at least 3, got {lowpass_taps!r}")
    if last - first < 2 * lowpass_taps:
        raise ValueError(
            f"stream too short: {max(last - first, 0)} full periods after the "
            f"taps fill, need {2 * lowpass_taps}")
    index = np.arange(first, last)
    lowpass = firwin(lowpass_taps, 2 * LOWPASS_RATIO, window="blackman")
    target = np.convolve(measured[index], lowpass, mode="valid")

    def shifted(delay):
        whole = int(np.floor(delay))
        fraction = delay - whole
        held = (1 - fraction) * levels[index - whole] + fraction * levels[index - whole - 1]
        return np.convolve(held, lowpass, mode="valid")

    def fit(delay):
        reference = shifted(delay)
        gain = target @ reference / (reference @ reference)
        residual = target - gain * reference
        return residual @ residual / (gain**2 * (reference @ reference)), gain

    # coarse grid of an eighth of a period, then a bounded refinement
    grid = np.arange(low, high + 1e-9, 0.125)
    coarse = grid[np.argmin([fit(delay)[0] for delay in grid])]
    best = minimize_scalar(
        lambda delay: fit(delay)[0],
        bounds=(max(low, coarse - 0.125), min(high, coarse + 0.125)),
        method="bounded", options={"xatol": 1e-5})
    ratio, gain = fit(best.x)
    return StreamFit(float(10 * np.log10(ratio)), float(gain), float(best.x * period))


def stream_error_db(times, output, bits, start, period=1 / FS_HZ, weights=None,
                    delay_range=(-2.0, 6.0)):
    return stream_fit(times, output, bits, start, period, weights, delay_range).error_db


def sndr_db(samples, lead_in=0, fs=FS_HZ, tone_hz=TONE_HZ, band_hz=BAND_HZ):
    """In-band SNDR of samples taken once a clock period.

    The first lead_in samples are discarded and the rest are windowed with a
    Blackman-Harris window. The signal is the tone's bin and five on either
    side, and noise plus distortion is every other bin up to band_hz except
    the six DC bins."""
    samples = _waveform("samples", samples, 1)
    if int(lead_in) != lead_in or lead_in < 0:
        raise ValueError(f"lead-in must be a non-negative integer, got {lead_in!r}")
    record = samples[int(lead_in):]
    fs = _positive("fs", fs)
    tone_hz = _positive("tone frequency", tone_hz)
    band_hz = _positive("band", band_hz)

    tone_bin = int(round(tone_hz * record.size / fs))
    band_bin = int(np.floor(band_hz * record.size / fs))
    if tone_bin - SIGNAL_HALF_WIDTH < DC_BINS or tone_bin + SIGNAL_HALF_WIDTH >= band_bin:
        raise ValueError(
            f"record of {record.size} samples after the lead-in is too short to "
            f"separate the tone from DC and the band edge")

    spectrum = np.abs(np.fft.rfft(record * blackmanharris(record.size, sym=False))) ** 2
    signal = spectrum[tone_bin - SIGNAL_HALF_WIDTH: tone_bin + SIGNAL_HALF_WIDTH + 1].sum()
    noise = spectrum[DC_BINS: band_bin + 1].sum() - signal
    if signal == 0:
        raise ValueError("record holds no signal at the tone")
    if noise <= 0:
        return np.inf
    return float(10 * np.log10(signal / noise))


def plot_spectrum(path, samples, fs=FS_HZ, lead_in=0, title=None):
    """Write a small PNG of the Blackman-Harris spectrum, in dB below its peak."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = _waveform("samples", samples, 16)
    if int(lead_in) != lead_in or lead_in < 0:
        raise ValueError(f"lead-in must be a non-negative integer, got {lead_in!r}")
    record = samples[int(lead_in):]
    if record.size < 16:
        raise ValueError("fewer than 16 samples remain after the lead-in")
    fs = _positive("fs", fs)
    spectrum = np.abs(np.fft.rfft(record * blackmanharris(record.size, sym=False)))
    level = 20 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-15))
    freqs = np.fft.rfftfreq(record.size, 1 / fs)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.semilogx(freqs[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB below peak")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
