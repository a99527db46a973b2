import numpy as np
import pytest

from ventap.stimulus import PERIOD_S, seeded_stream
from ventap.transition import switching_units, transition_fit

WEIGHTS = np.array([0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0])
STEPS = 250
DT = PERIOD_S / STEPS
UNIT_STEP = 4.9e-3
START = PERIOD_S / 2


def synthetic(bits, rise, fall, unit_step=UNIT_STEP, pole=0.0, offset=0.2):
    """Output of a DAC whose units step by unit_step, each edge towards one
    late by rise and each towards zero by fall (whole samples), through a
    first-order pole."""
    count = bits.size + 2
    steps = np.zeros(count * STEPS)
    for tap, weight in enumerate(WEIGHTS):
        if weight == 0:
            continue
        held = np.concatenate([np.full(tap, bits[0]), bits])[: bits.size]
        for n in range(1, bits.size):
            change = held[n] - held[n - 1]
            if change:
                lag = rise if change > 0 else fall
                steps[n * STEPS + int(round(lag / DT))] += change * weight * unit_step
    ideal = offset + bits[0] * WEIGHTS.sum() * unit_step + np.cumsum(steps)
    if pole > 0:
        decay = np.exp(-DT / pole)
        filtered = np.empty_like(ideal)
        state = ideal[0]
        for index, value in enumerate(ideal):
            state = decay * state + (1 - decay) * value
            filtered[index] = state
        ideal = filtered
    times = START + DT * np.arange(ideal.size)
    return times, ideal


@pytest.fixture(scope="module")
def bits():
    return seeded_stream(320, seed=3)


def test_switching_units_counts_each_tap_edge():
    stream = np.array([0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0])
    weights = np.array([1, 10, 100])
    counts = switching_units(stream, weights)
    assert counts.tolist() == [0, 0, 1, 10, 100, 1, 10, 100, 0, 0, 0, 0]


@pytest.mark.parametrize("rise, fall", [(281.25e-12, 250e-12), (250e-12, 281.25e-12)])
def test_known_asymmetry_read_back(bits, rise, fall):
    times, output = synthetic(bits, rise, fall, pole=1.5e-9)
    fit = transition_fit(times, output, bits, START, weights=WEIGHTS)
    assert fit.transition_s == pytest.approx(rise - fall, rel=0.1)
    assert fit.unit_step == pytest.approx(UNIT_STEP, rel=0.01)
    assert fit.residual_rms < 0.2 * fit.linear_rms


def test_double_asymmetry_reads_double(bits):
    single = transition_fit(*synthetic(bits, 265.625e-12, 250e-12), bits, START, weights=WEIGHTS)
    double = transition_fit(*synthetic(bits, 281.25e-12, 250e-12), bits, START, weights=WEIGHTS)
    assert double.transition_s == pytest.approx(2 * single.transition_s, rel=0.1)


def test_common_delay_and_unit_step_do_not_read_as_asymmetry(bits):
    times, output = synthetic(bits, 500e-12, 500e-12, unit_step=2 * UNIT_STEP, pole=1e-9)
    fit = transition_fit(times, output, bits, START, weights=WEIGHTS)
    assert abs(fit.transition_s) < 1e-12
    assert fit.unit_step == pytest.approx(2 * UNIT_STEP, rel=0.01)


def test_falling_output_fails(bits):
    times, output = synthetic(bits, 250e-12, 250e-12)
    with pytest.raises(ValueError, match="unit step"):
        transition_fit(times, -output, bits, START, weights=WEIGHTS)


def test_garbled_inputs_fail(bits):
    times, output = synthetic(bits, 250e-12, 250e-12)
    broken = output.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        transition_fit(times, broken, bits, START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="0 or 1"):
        transition_fit(times, output, np.where(bits == 1, 2, 0), START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="samples"):
        transition_fit(times[:-1], output, bits, START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="too short"):
        short = bits[:80]
        transition_fit(*synthetic(short, 250e-12, 250e-12), short, START, weights=WEIGHTS)
    with pytest.raises(ValueError, match="missing"):
        transition_fit(times, None, bits, START, weights=WEIGHTS)
