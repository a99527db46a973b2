import numpy as np
import pytest

from ventap import FS_HZ as FS, UNIT_CURRENT_A
from ventap.coefficients import held_stopband_db
from ventap.spectra import (
    designed_response_db, impulse_stopband_db, plot_spectrum, response_db, sndr_db, stream_fit,
    tap_differences, taps_stopband_db)
from ventap.stimulus import PERIOD_S, seeded_stream

WEIGHTS = [0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0]
STEPS = 64
DT = PERIOD_S / STEPS
RECORD = 48 * STEPS
SINC_EIGHTH_DB = -20 * np.log10(np.sin(np.pi / 8) / (np.pi / 8))
BOXCAR_SIDELOBE_DB = 13.2619


def held(weights):
    response = np.zeros(RECORD)
    response[: len(weights) * STEPS] = np.repeat(weights, STEPS)
    return response


def gaussian_and_bursts(amplitudes):
    """A smooth pulse with no stopband content plus Hann-windowed cosine
    bursts, whose spectral peaks are a quarter of the record times their
    amplitude and whose sidelobes are too low to disturb each other."""
    times = np.arange(RECORD) * DT
    response = np.exp(-0.5 * ((times - 24 * PERIOD_S) / (6 * PERIOD_S)) ** 2)
    dc = response.sum()
    phase = 2 * np.pi * np.arange(RECORD) / RECORD
    for cycles, amplitude in amplitudes.items():
        response += amplitude * np.cos(cycles * phase) * (1 - np.cos(phase)) / 2
    return response, dc


# continuous-time stopband from an impulse response

def test_impulse_one_held_tap():
    assert impulse_stopband_db(held([1]), DT) == pytest.approx(SINC_EIGHTH_DB, abs=0.005)


def test_impulse_boxcar_first_sidelobe():
    assert impulse_stopband_db(held([1] * 8), DT) == pytest.approx(BOXCAR_SIDELOBE_DB, abs=0.01)


def test_impulse_designed_weights_match_held_design():
    figure = impulse_stopband_db(held(WEIGHTS), DT)
    assert figure == pytest.approx(held_stopband_db(WEIGHTS), abs=0.02)
    assert impulse_stopband_db(-3.7e-4 * held(WEIGHTS), DT) == pytest.approx(figure, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.2, 0.05), (0.05, 0.2)])
def test_impulse_picks_the_larger_peak(low, high):
    # 48 periods hold 12 cycles at fs/4 and 18 at 3 fs/8
    response, dc = gaussian_and_bursts({12: low, 18: high})
    expected = 20 * np.log10(dc / (max(low, high) * RECORD / 4))
    assert impulse_stopband_db(response, DT) == pytest.approx(expected, abs=0.01)


def test_impulse_band_edges_are_inclusive():
    response, dc = gaussian_and_bursts({6: 0.1, 24: 0.15})
    expected = 20 * np.log10(dc / (0.15 * RECORD / 4))
    assert impulse_stopband_db(response, DT) == pytest.approx(expected, abs=0.01)
    response, dc = gaussian_and_bursts({6: 0.15, 24: 0.1})
    assert impulse_stopband_db(response, DT) == pytest.approx(expected, abs=0.01)


def test_impulse_ignores_peaks_outside_the_band():
    response, dc = gaussian_and_bursts({3: 1.0, 12: 0.3, 30: 1.0})
    expected = 20 * np.log10(dc / (0.3 * RECORD / 4))
    assert impulse_stopband_db(response, DT) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("response, dt", [
    (None, DT),
    ([], DT),
    ([1.0, np.nan, 0.0], DT),
    (np.ones((8, 8)), DT),
    (["a", "b"], DT),
    (np.ones(64), 0.0),
    (np.ones(64), PERIOD_S / 2),
    (np.r_[np.ones(64), -np.ones(64)], DT),
])
def test_impulse_bad_input_fails(response, dt):
    with pytest.raises(ValueError):
        impulse_stopband_db(response, dt)


# stopband from tap currents

def test_taps_designed_weights():
    currents = UNIT_CURRENT_A * np.array(WEIGHTS)
    assert taps_stopband_db(currents) == pytest.approx(held_stopband_db(WEIGHTS), abs=1e-3)
    assert taps_stopband_db(-currents) == pytest.approx(held_stopband_db(WEIGHTS), abs=1e-3)


@pytest.mark.parametrize("position", [0, 11, 23])
def test_taps_one_tap_peaks_at_low_edge(position):
    currents = np.zeros(24)
    currents[position] = 2.0
    assert taps_stopband_db(currents) == pytest.approx(SINC_EIGHTH_DB, abs=1e-6)


def test_taps_alternating_peak_at_half_the_clock():
    # 23 alternating taps: a DC value of 1 against 23 * sinc(1/2) at fs/2
    currents = np.r_[(-1.0) ** np.arange(23), 0.0]
    assert taps_stopband_db(currents) == pytest.approx(-20 * np.log10(46 / np.pi), abs=0.02)


@pytest.mark.parametrize("pair", [(2.0, -1.0), (-1.0, 2.0)])
def test_taps_peak_inside_the_band(pair):
    currents = np.zeros(24)
    currents[5:7] = pair
    freqs = np.linspace(1 / 8, 1 / 2, 100001)
    response = np.abs(2 - np.exp(-2j * np.pi * freqs)) * np.sinc(freqs)
    assert taps_stopband_db(currents) == pytest.approx(-20 * np.log10(response.max()), abs=1e-4)


def test_tap_differences_remove_the_all_zero_point():
    points = np.r_[5.0, 5.0 + np.array(WEIGHTS)]
    assert np.allclose(tap_differences(points), WEIGHTS)
    with pytest.raises(ValueError):
        tap_differences(points[:-1])


@pytest.mark.parametrize("currents", [
    None, [], np.ones(23), np.ones(25), np.r_[np.ones(23), np.inf], np.ones((24, 1)),
    np.r_[1.0, -1.0, np.zeros(22)],
])
def test_taps_bad_input_fails(currents):
    with pytest.raises(ValueError):
        taps_stopband_db(currents)


# stream error against the designed filter

STREAM_START = 1e-9
FINE = 32


def synthetic_output(bits, delay, gain, pole=0.0, spur=0.0):
    """Held designed filter output with 50 ps edges, or sampled finely and
    passed through a one-pole load."""
    levels = gain * np.convolve(2 * bits - 1, WEIGHTS)[: bits.size]
    edges = STREAM_START + delay + PERIOD_S * np.arange(bits.size)
    begin = min(edges[0], STREAM_START) - PERIOD_S
    times = np.r_[begin, np.ravel([edges - 25e-12, edges + 25e-12], "F")]
    values = np.r_[levels[0], np.ravel([np.r_[levels[0], levels[:-1]], levels], "F")]
    if pole:
        fine = begin + np.arange((bits.size + 1) * FINE) * PERIOD_S / FINE
        times, values = fine, np.interp(fine, times, values)
        step = np.exp(-PERIOD_S / FINE / pole)
        state = values[0]
        for n, value in enumerate(values):
            state = step * state + (1 - step) * value
            values[n] = state
    return times, values + spur * np.sin(2 * np.pi * 2e6 * times)


@pytest.fixture(scope="module")
def bits():
    return seeded_stream(512, seed=1)


@pytest.mark.parametrize("delay", [1.37 * PERIOD_S, -1.3 * PERIOD_S, 4.6 * PERIOD_S])
def test_stream_fits_gain_and_delay(bits, delay):
    times, values = synthetic_output(bits, delay, gain=-2.3e-3)
    fit = stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS)
    assert fit.error_db < -70
    assert fit.gain == pytest.approx(-2.3e-3, rel=1e-3)
    assert fit.delay == pytest.approx(delay, abs=0.01 * PERIOD_S)


def test_stream_load_pole_is_a_delay(bits):
    times, values = synthetic_output(bits, 1.0 * PERIOD_S, gain=1.0, pole=1.5e-9)
    fit = stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS)
    assert fit.error_db < -55
    assert fit.delay == pytest.approx(PERIOD_S + 1.5e-9, abs=0.05 * PERIOD_S)


def test_stream_error_of_a_known_spur():
    # over four tone cycles the low-passed reference is close to a sine of
    # 192 units at -6 dBFS, so a spur one hundredth of it is 40 dB down
    bits = seeded_stream(4096, seed=2)
    amplitude = 192 * 10 ** (-6 / 20)
    times, values = synthetic_output(bits, 0.5 * PERIOD_S, gain=0.5, spur=0.5 * amplitude / 100)
    fit = stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS)
    assert fit.error_db == pytest.approx(-40, abs=0.3)


def test_stream_bad_input_fails(bits):
    times, values = synthetic_output(bits, 0.0, gain=1.0)
    with pytest.raises(ValueError, match="increase"):
        stream_fit(times[::-1], values, bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="samples"):
        stream_fit(times, values[:-1], bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="0 or 1"):
        stream_fit(times, values, 2 * bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="too short"):
        stream_fit(times[:400], values[:400], bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="missing"):
        stream_fit(times, None, bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="NaN"):
        stream_fit(times, np.r_[values[:-1], np.nan], bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="cover"):
        stream_fit(times, values, bits, times[0] - PERIOD_S, weights=WEIGHTS)


# in-band SNDR

COUNT = 65536


def tones(components, count=COUNT, offset=0.0):
    n = np.arange(count)
    return offset + sum(a * np.sin(2 * np.pi * k * n / count) for k, a in components.items())


def test_sndr_of_one_spur():
    # tone on bin 64 (250 kHz), spur on bin 192 (750 kHz)
    assert sndr_db(tones({64: 0.5, 192: 0.005})) == pytest.approx(40.0, abs=0.01)


def test_sndr_ignores_dc_and_out_of_band():
    samples = tones({64: 0.5, 192: 0.005, 384: 0.2}, offset=0.3)
    assert sndr_db(samples) == pytest.approx(40.0, abs=0.01)


def test_sndr_band_edge():
    assert sndr_db(tones({64: 0.5, 250: 0.005})) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(tones({64: 0.5, 262: 0.05})) > 120


def test_sndr_discards_the_lead_in():
    # a muted lead-in ahead of the tone spreads it over the band
    samples = np.r_[np.zeros(20000), tones({64: 0.5, 192: 0.005})]
    assert sndr_db(samples, lead_in=20000) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(samples) < 30


def test_sndr_of_white_noise():
    count = 262144
    sigma = 1e-3
    noise = np.random.default_rng(5).normal(0, sigma, count)
    # band bins from 6 to 1024, less the 11 signal bins
    expected = 10 * np.log10(0.5**2 * count / (4 * sigma**2 * (1024 - 6 + 1 - 11)))
    assert sndr_db(tones({256: 0.5}, count) + noise) == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("samples, lead_in", [
    (None, 0),
    ([], 0),
    (np.r_[tones({64: 0.5})[:-1], np.nan], 0),
    (np.ones((256, 256)), 0),
    (tones({64: 0.5})[:4096], 0),
    (tones({64: 0.5}), -1),
    (tones({64: 0.5}), 2.5),
    (tones({64: 0.5}), COUNT),
    (np.zeros(COUNT), 0),
])
def test_sndr_bad_input_fails(samples, lead_in):
    with pytest.raises(ValueError):
        sndr_db(samples, lead_in=lead_in)


def test_spectrum_plot_is_written(tmp_path):
    path = tmp_path / "spectrum.png"
    plot_spectrum(path, tones({64: 0.5, 192: 0.005}), title="two tones")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_stream_short_record_with_a_short_low_pass():
    bits = seeded_stream(180, seed=1)
    times, values = synthetic_output(bits, 1.37 * PERIOD_S, gain=-2.3e-3)
    fit = stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS, lowpass_taps=65)
    assert fit.error_db < -70
    assert fit.gain == pytest.approx(-2.3e-3, rel=1e-3)
    assert fit.delay == pytest.approx(1.37 * PERIOD_S, abs=0.01 * PERIOD_S)
    with pytest.raises(ValueError, match="too short"):
        stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="odd"):
        stream_fit(times, values, bits, STREAM_START, weights=WEIGHTS, lowpass_taps=64)


# frequency response against the designed filter

SINC_HALF_DB = 20 * np.log10(2 / np.pi)


def test_response_one_held_tap():
    freqs = np.array([0, FS / 8, FS])
    level = response_db(held([1]), DT, freqs)
    assert level[0] == pytest.approx(0, abs=1e-12)
    assert level[1] == pytest.approx(-SINC_EIGHTH_DB, abs=0.005)
    assert level[2] < -100


@pytest.mark.parametrize("second, expected", [(-0.5, 3), (0.5, 1 / 3), (-0.25, 5 / 3)])
def test_response_two_taps_at_half_rate(second, expected):
    level = response_db(held([1, second]), DT, [FS / 2])
    assert level[0] == pytest.approx(20 * np.log10(expected) + SINC_HALF_DB, abs=0.01)


def test_response_of_designed_weights_is_the_design():
    freqs = np.linspace(0, FS / 2, 41)
    assert response_db(held(WEIGHTS), DT, freqs) == pytest.approx(designed_response_db(freqs), abs=0.02)
    assert response_db(-2 * held(WEIGHTS), DT, freqs) == pytest.approx(designed_response_db(freqs), abs=0.02)


@pytest.mark.parametrize("response, dt, freqs", [
    (np.zeros(RECORD), DT, [0.0]),
    (np.ones(1), DT, [0.0]),
    (held([1]), 0, [0.0]),
    (held([1]), DT, [np.nan]),
    (held([1]), DT, [[0.0]]),
])
def test_response_rejects_bad_input(response, dt, freqs):
    with pytest.raises(ValueError):
        response_db(response, dt, freqs)
