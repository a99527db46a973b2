import numpy as np
import pytest

from ventap.skew import clock_edges, crossings, skew_figures, tap_delays

PERIOD = 4e-9
STEP = 1e-12


def gates(times, edges, bits, rising_delay, falling_delay, ramp=200e-12):
    """sp - sn of a tap that takes bits[n] at edges[n], crossing zero
    rising_delay or falling_delay after the edge."""
    level = np.full(times.size, 1.0 if bits[0] == 0 else -1.0)
    for edge, bit in zip(edges, bits):
        middle = edge + (rising_delay if bit else falling_delay)
        target = 1.0 if bit else -1.0
        ramp_shape = np.clip((times - middle) / ramp + 0.5, 0, 1)
        level = np.where(times >= middle - ramp / 2, -target + 2 * target * ramp_shape, level)
    return level


def test_crossings_of_a_triangle():
    times = np.linspace(0, 4, 401)
    values = np.interp(times, [0, 1, 2, 3, 4], [-1, 1, -1, 1, -1])
    passed, directions = crossings(times, values)
    assert np.allclose(passed, [0.5, 1.5, 2.5, 3.5])
    assert list(directions) == [1, -1, 1, -1]
    passed, _ = crossings(times, values, level=0.5)
    assert np.allclose(passed, [0.75, 1.25, 2.75, 3.25])


@pytest.mark.parametrize("values", [[0, 1, np.nan], [0, 1], [0, np.inf, 1]])
def test_crossings_reject_garbled(values):
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), values)


def test_clock_edges_keep_rising_only():
    times = np.arange(0, 3 * PERIOD, STEP)
    clock = np.where((times % PERIOD) < PERIOD / 2, 0.0, 1.2)
    edges = clock_edges(times, clock, 0.6)
    assert np.allclose(edges, [PERIOD / 2, 1.5 * PERIOD, 2.5 * PERIOD], atol=STEP)


def test_tap_delays_known_answer():
    times = np.arange(0, 6 * PERIOD, STEP)
    edges = PERIOD * (0.5 + np.arange(5))
    bits = [1, 0, 1, 0]
    difference = gates(times, edges[:4], bits, 300e-12, 420e-12)
    rising, falling = tap_delays(times, edges, difference, bits)
    assert np.allclose(rising, [300e-12, 300e-12], atol=0.01e-12)
    assert np.allclose(falling, [420e-12, 420e-12], atol=0.01e-12)


def test_tap_delays_swapped_gates_fail():
    times = np.arange(0, 6 * PERIOD, STEP)
    edges = PERIOD * (0.5 + np.arange(5))
    bits = [1, 0, 1, 0]
    difference = gates(times, edges[:4], bits, 300e-12, 420e-12)
    with pytest.raises(ValueError, match="wrong way"):
        tap_delays(times, edges, -difference, bits)


def test_tap_delays_missing_or_extra_crossing_fails():
    times = np.arange(0, 6 * PERIOD, STEP)
    edges = PERIOD * (0.5 + np.arange(5))
    stuck = np.full(times.size, 1.0)
    with pytest.raises(ValueError, match="exactly one"):
        tap_delays(times, edges, stuck, [1, 0, 1, 0])
    # a tap that holds its data through an edge has no crossing there
    difference = gates(times, edges[:4], [1, 1, 0, 1], 300e-12, 420e-12)
    with pytest.raises(ValueError):
        tap_delays(times, edges, difference, [1, 1, 0, 1])
    with pytest.raises(ValueError):
        tap_delays(times, edges[:4], stuck, [1, 0, 1, 0])


def test_skew_figures_known_answer():
    # tap means of 100, 110, 120 and 130 ps spread by sqrt(125) ps rms
    delays = {tap: (np.array([d - 10e-12]), np.array([d + 10e-12]))
              for tap, d in zip(range(3, 7), [100e-12, 110e-12, 120e-12, 130e-12])}
    figures = skew_figures(delays)
    assert figures["skew_rms_ps"] == pytest.approx(np.sqrt(125))
    assert figures["skew_peak_ps"] == pytest.approx(15)
    assert figures["delay_rising_ps"] == pytest.approx(105)
    assert figures["delay_falling_ps"] == pytest.approx(125)


def test_skew_figures_keep_rising_and_falling_apart():
    # rising delays spread by 2 ps rms, falling ones by 6 ps rms, in both orders
    up = {3: [100e-12], 4: [104e-12]}
    down = {3: [206e-12], 4: [194e-12]}
    figures = skew_figures({tap: (np.array(up[tap]), np.array(down[tap])) for tap in up})
    assert figures["skew_rising_rms_ps"] == pytest.approx(2)
    assert figures["skew_falling_rms_ps"] == pytest.approx(6)
    assert figures["skew_rms_ps"] == pytest.approx(2)
    swapped = skew_figures({tap: (np.array(down[tap]), np.array(up[tap])) for tap in up})
    assert swapped["skew_rising_rms_ps"] == pytest.approx(6)
    assert swapped["skew_falling_rms_ps"] == pytest.approx(2)


def test_skew_figures_need_both_directions():
    with pytest.raises(ValueError):
        skew_figures({3: (np.array([1e-10]), np.array([])), 4: (np.array([1e-10]), np.array([1e-10]))})
    with pytest.raises(ValueError):
        skew_figures({3: (np.array([1e-10]), np.array([1e-10]))})
