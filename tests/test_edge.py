import numpy as np
import pytest

from ventap.edge import (
    PATTERNS, charge_asymmetry, code, din_pulse, pattern_spread, start_bits, switch_delays,
    tap_asymmetries, tap_bit, window_mean)

PERIOD = 4e-9
STEP = 1e-12
WEIGHTS = {3: 1, 4: 2, 5: 4, 6: 7, 7: 10, 8: 14, 9: 17, 10: 20, 11: 21, 12: 21, 13: 20, 14: 17,
           15: 14, 16: 10, 17: 7, 18: 4, 19: 2, 20: 1}


def edges(count=7):
    return PERIOD * (0.5 + np.arange(count))


def bit_wave(times, pattern, tap, rising, falling, ramp=200e-12, period=PERIOD):
    """+1 while the tap holds one, -1 while zero, switching rising or falling
    after each edge with a linear ramp centred there."""
    level = np.full(times.size, 2.0 * tap_bit(pattern, tap, -1) - 1)
    for edge, at in enumerate(period * (0.5 + np.arange(8))):
        old, new = tap_bit(pattern, tap, edge - 1), tap_bit(pattern, tap, edge)
        if old == new:
            continue
        middle = at + (rising if new else falling)
        shape = np.clip((times - middle) / ramp + 0.5, 0, 1)
        target = 2.0 * new - 1
        level = np.where(times >= middle - ramp / 2, -target + 2 * target * shape, level)
    return level


def test_patterns_hold_one_code():
    for name, pattern in PATTERNS.items():
        codes = {code(pattern, WEIGHTS, edge) for edge in range(-1, 8)}
        assert codes == ({96} if name == "level" else {0})


def test_start_continues_the_stream():
    # after edge 0, tap 0 holds bit 0 of din and tap k what tap k - 1 held
    for pattern in PATTERNS.values():
        start = [tap_bit(pattern, tap, -1) for tap in range(24)]
        after = [tap_bit(pattern, tap, 0) for tap in range(24)]
        assert after == [pattern[0]] + start[:-1]
        assert start[:4] == start_bits(pattern)


@pytest.mark.parametrize("name", ["still", "against"])
def test_switch_delays_known_answer(name):
    times = np.arange(0, 7 * PERIOD, STEP)
    wave = bit_wave(times, PATTERNS[name], 11, 310e-12, 270e-12)
    rising, falling = switch_delays(times, edges(), wave, PATTERNS[name], 11, 2, 6)
    assert np.allclose(rising, 310e-12, atol=0.01e-12)
    assert np.allclose(falling, 270e-12, atol=0.01e-12)
    assert rising.size == falling.size == (2 if name == "against" else 1)


def test_switch_delays_swapped_gates_fail():
    times = np.arange(0, 7 * PERIOD, STEP)
    wave = bit_wave(times, PATTERNS["still"], 11, 310e-12, 270e-12)
    with pytest.raises(ValueError, match="wrong way"):
        switch_delays(times, edges(), -wave, PATTERNS["still"], 11, 2, 6)


def test_switch_delays_crossing_while_held_fails():
    times = np.arange(0, 7 * PERIOD, STEP)
    wave = bit_wave(times, PATTERNS["against"], 11, 310e-12, 270e-12)
    with pytest.raises(ValueError, match="holds"):
        switch_delays(times, edges(), wave, PATTERNS["still"], 11, 2, 6)


def test_switch_delays_outside_the_record_fail():
    times = np.arange(0, 7 * PERIOD, STEP)
    wave = bit_wave(times, PATTERNS["still"], 11, 310e-12, 270e-12)
    with pytest.raises(ValueError):
        switch_delays(times, edges(), wave, PATTERNS["still"], 11, 2, 7)


def test_window_mean_known_answer():
    times = np.linspace(0, 4, 9)
    assert window_mean(times, times, 1, 3) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        window_mean(times, times, 1, 5)


def output_current(times, pattern, rising, falling, unit=1.5e-6):
    return sum(units * unit * bit_wave(times, pattern, tap, rising, falling, ramp=1e-12)
               for tap, units in WEIGHTS.items())


@pytest.mark.parametrize("rising, falling", [(330e-12, 300e-12), (300e-12, 330e-12)])
@pytest.mark.parametrize("name", ["still", "against", "level"])
def test_charge_asymmetry_known_answer(name, rising, falling):
    times = np.arange(0, 7 * PERIOD, STEP)
    pattern = PATTERNS[name]
    current = output_current(times, pattern, rising, falling)
    static = 1.5e-6 * code(pattern, WEIGHTS, -1)
    found = charge_asymmetry(times, current, edges(), 2, 6, static, 1.5e-6, pattern, WEIGHTS)
    assert found == pytest.approx(rising - falling, abs=0.05e-12)


def test_charge_asymmetry_needs_whole_pulses():
    times = np.arange(0, 7 * PERIOD, STEP)
    current = output_current(times, PATTERNS["still"], 330e-12, 300e-12)
    with pytest.raises(ValueError, match="whole pulses"):
        charge_asymmetry(times, current, edges(), 2, 5, 0.0, 1.5e-6, PATTERNS["still"], WEIGHTS)
    with pytest.raises(ValueError, match="positive"):
        charge_asymmetry(times, current, edges(), 2, 6, 0.0, 0.0, PATTERNS["still"], WEIGHTS)


def test_tap_asymmetries_share_the_rest():
    delays = {3: ([110e-12], [100e-12]), 4: ([95e-12], [100e-12])}
    per_tap, switch = tap_asymmetries(delays, {3: 1, 4: 3}, 20e-12)
    assert switch == pytest.approx(21.25e-12)
    assert per_tap[3] == pytest.approx(31.25e-12)
    assert per_tap[4] == pytest.approx(16.25e-12)
    with pytest.raises(ValueError):
        tap_asymmetries(delays, {3: 1}, 20e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pattern_spread_takes_the_worst(order):
    still = {3: ([100e-12], [90e-12]), 4: ([100e-12], [90e-12])}
    against = {3: ([104e-12], [90e-12]), 4: ([100e-12], [81e-12])}
    taps = [3, 4]
    still = {taps[i]: still[taps[j]] for i, j in zip(range(2), order)}
    against = {taps[i]: against[taps[j]] for i, j in zip(range(2), order)}
    assert pattern_spread(still, against) == pytest.approx(9e-12)
    assert pattern_spread(against, still) == pytest.approx(9e-12)


def test_pattern_spread_needs_the_same_taps():
    with pytest.raises(ValueError):
        pattern_spread({3: ([1.0], [1.0])}, {4: ([1.0], [1.0])})


def test_start_bits_and_pulse_of_the_still_pattern():
    assert start_bits((0, 0, 1, 1)) == [1, 1, 0, 0]
    assert din_pulse((0, 0, 1, 1)) == (2, 2, 4)
    assert din_pulse((0, 1, 1, 1)) == (1, 3, 4)
    with pytest.raises(ValueError):
        din_pulse((0, 1, 0, 1, 1, 0))
    with pytest.raises(ValueError):
        start_bits((0, 0, 1))
