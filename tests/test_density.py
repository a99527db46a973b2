import numpy as np
import pytest

from ventap.density import (
    density_sndr_db, density_terms, period_means, settled_mean, stream_statistics, unit_transitions)

PERIOD = 3.90625e-9


def test_stream_statistics():
    assert stream_statistics("1110") == (0.75, 0.5)
    assert stream_statistics("11111100") == (0.75, 0.25)
    assert stream_statistics("0011") == (0.5, 0.5)
    assert stream_statistics("11110000") == (0.5, 0.25)
    assert stream_statistics("1111") == (1.0, 0.0)
    for garbled in ("", "0120", "11 0", None):
        with pytest.raises(ValueError):
            stream_statistics(garbled)


def test_period_means_remove_ripple():
    times = np.linspace(0, 40 * PERIOD, 40001)
    values = 2.0 + 0.5 * np.sin(2 * np.pi * times / (8 * PERIOD)) + 1.0 * (times > 16 * PERIOD)
    means = period_means(times, values, 0, 8 * PERIOD, 5)
    assert means == pytest.approx([2.0, 2.0, 3.0, 3.0, 3.0], abs=1e-4)


def test_period_means_refuse_short_or_garbled_waveforms():
    times = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(ValueError):
        period_means(times, np.ones(101), 0, 4 * PERIOD, 3)
    with pytest.raises(ValueError):
        period_means(times, np.ones(100), 0, PERIOD, 3)
    values = np.ones(101)
    values[7] = np.nan
    with pytest.raises(ValueError):
        period_means(times, values, 0, PERIOD, 3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_mean_extrapolates_an_exponential(sign):
    means = 1.0 + sign * 0.2 * np.exp(-np.arange(6) * 0.7)
    final, change = settled_mean(means, 1e-12)
    assert final == pytest.approx(1.0, abs=1e-12)
    assert change == pytest.approx(-sign * 0.2 * np.exp(-3.5), rel=1e-9)
    assert settled_mean([1.0, 1.0, 1.0], 1e-12) == (1.0, 0.0)
    with pytest.raises(ValueError):
        settled_mean([1.0, 2.0, 1.5], 1e-12)
    with pytest.raises(ValueError):
        settled_mean([1.0, 2.0], 1e-12)


@pytest.mark.parametrize("gain_slope", [2e-3, -2e-3, 4e-3])
@pytest.mark.parametrize("offset_slope", [1.5e-6, -3e-6])
def test_density_terms_read_back(gain_slope, offset_slope):
    full_scale = 300e-6

    def output(mean, density):
        return full_scale * (2 * mean - 1) * (1 + gain_slope * density) + offset_slope * density + 0.4e-6

    outputs = {(mean, density): output(mean, density) for mean in (0.75, 0.5) for density in (0.5, 0.25)}
    gain, offset = density_terms(outputs)
    assert gain == pytest.approx(gain_slope, rel=1e-9)
    assert offset == pytest.approx(offset_slope, rel=1e-9)


def test_density_terms_refuse_incomplete_sets():
    outputs = {(0.75, 0.5): 1.0, (0.75, 0.25): 1.0, (0.5, 0.5): 0.0, (0.5, 0.25): 0.0}
    with pytest.raises(ValueError):
        density_terms({key: value for key, value in outputs.items() if key != (0.5, 0.25)})
    with pytest.raises(ValueError):
        density_terms({**{key: value for key, value in outputs.items() if key != (0.5, 0.25)},
                       (0.25, 0.25): 0.0})
    with pytest.raises(ValueError):
        density_terms({**outputs, (0.5, 0.5): float("nan")})
    with pytest.raises(ValueError):
        density_terms({(0.75, 0.5): 0.0, (0.75, 0.25): 0.0, (0.5, 0.5): 0.0, (0.5, 0.25): 0.0})


def test_unit_transitions_count_switching_units():
    shares = unit_transitions(np.array([1, 1, 0, 0, 1, 0]), np.array([1, 2, 1]))
    assert shares == pytest.approx([0, 0, 0.25, 0.5, 0.5, 0.75])


def test_density_sndr_follows_the_gain_slope():
    small = density_sndr_db(0.01, 80e-9, count=16384)
    large = density_sndr_db(0.02, 80e-9, count=16384)
    assert small < density_sndr_db(0.0, 0.0, count=16384) - 10
    assert small - large == pytest.approx(6.0, abs=1.0)
    with pytest.raises(ValueError):
        density_sndr_db(float("nan"), 80e-9)
    with pytest.raises(ValueError):
        density_sndr_db(0.01, -1e-9)
