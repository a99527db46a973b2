import numpy as np

from ventap import UNITS
from ventap.coefficients import design_weights, held_amplitude, held_stopband_db

PUBLISHED = [0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0]


def test_design_gives_published_weights():
    # a coarse grid keeps the solver fast and finds the same optimum
    weights = design_weights(points=300)
    assert list(weights) == PUBLISHED
    assert weights.sum() == UNITS
    assert list(weights) == list(weights[::-1])


def test_held_stopband_of_published_weights():
    assert abs(held_stopband_db(PUBLISHED) - 41.08) < 0.01


def test_held_amplitude_of_one_tap():
    freqs = np.array([0.0, 0.125, 0.5])
    expected = [1.0, np.sin(np.pi / 8) / (np.pi / 8), 2 / np.pi]
    assert np.allclose(held_amplitude([1] + [0] * 23, freqs), expected)
