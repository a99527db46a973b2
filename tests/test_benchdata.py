import numpy as np
import pytest

from ventap.benchdata import (drift_before, excursion, fell_back_to_transient_op, latch_faults,
                              moving_average, periodic_difference, read_point, read_table,
                              read_values, require_reached, require_true_op,
                              settling_time, value_at)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_table_columns(tmp_path):
    path = write(tmp_path, "t.txt", "time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    times, columns = read_table(path, ["b", "a"])
    assert np.allclose(times, [0, 1e-9, 2e-9])
    assert np.allclose(columns["a"], [1, 3, 5])
    assert np.allclose(columns["b"], [2, 4, 6])


@pytest.mark.parametrize("text", ["", "a b\n1 2\n", "time a\n0 x\n1 2\n", "time a\n0 nan\n1 2\n",
                                  "time a\n0 1\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "t.txt", text), ["a"])


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "none.txt", ["a"])
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "t.txt", "time a\n0 1\n1 2\n"), ["b"])


def test_read_point_columns(tmp_path):
    path = write(tmp_path, "p.txt", " vdd v(vdd) v(a) v(b)\n 1.32 1.32 0.25 1.3\n")
    assert read_point(path, ["v(b)", "v(a)"]) == {"v(b)": 1.3, "v(a)": 0.25}
    # the scale's name is not a column of its own
    with pytest.raises(ValueError):
        read_point(path, ["vdd"])


@pytest.mark.parametrize("text", ["", "x v(a)\n", "x v(a)\n1 2\n3 4\n", "x v(a)\n1 y\n",
                                  "x v(a)\n1 inf\n", "x v(a)\n1 2 3\n"])
def test_read_point_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_point(write(tmp_path, "p.txt", text), ["v(a)"])


def test_read_point_missing(tmp_path):
    with pytest.raises(ValueError):
        read_point(tmp_path / "none.txt", ["v(a)"])
    with pytest.raises(ValueError):
        read_point(write(tmp_path, "p.txt", "x v(a)\n1 2\n"), ["v(b)"])


def test_read_values(tmp_path):
    path = write(tmp_path, "v.txt", "zeros 0.5\ntap0 0.25\n")
    assert np.allclose(read_values(path, ["tap0", "zeros"]), [0.25, 0.5])
    with pytest.raises(ValueError):
        read_values(path, ["tap1"])
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "w.txt", "zeros half\n"), ["zeros"])


def test_moving_average_of_a_ramp():
    times = np.linspace(0, 10, 1001)
    averaged_times, averaged = moving_average(times, 2 * times, 2.0)
    # the mean of 2t over the last 2 s is 2t - 2
    assert np.allclose(averaged, 2 * averaged_times - 2)


def test_settling_time_of_an_exponential():
    times = np.linspace(0, 10e-6, 100001)
    values = 1 - np.exp(-np.maximum(times - 1e-6, 0) / 100e-9)
    # within 0.5% after ln(200) time constants
    expected = 100e-9 * np.log(200)
    assert settling_time(times, values, 1.0, 0.005, 1e-6, 200e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_time_sign_and_limits():
    times = np.linspace(0, 1e-6, 1001)
    values = np.where(times < 0.3e-6, -1.0, 1.0)
    assert settling_time(times, values, 1.0, 0.01, 0.1e-6, 0.2e-6) == pytest.approx(0.2e-6, abs=2e-9)
    # the same step settles nowhere near the opposite final value
    with pytest.raises(ValueError):
        settling_time(times, values, -1.0, 0.01, 0.1e-6, 0.2e-6)
    # too little run after the entry
    with pytest.raises(ValueError):
        settling_time(times, values, 1.0, 0.01, 0.1e-6, 0.8e-6)


def test_periodic_difference_recovers_a_pulse():
    period, step = 4e-9, 4e-9 / 64
    times = np.arange(0, 40e-9, step / 4)
    ripple = 0.1 * np.sin(2 * np.pi * times / period)
    pulse = np.where((times >= 20e-9) & (times < 24e-9), 0.5, 0.0)
    response = periodic_difference(times, ripple + pulse, 16e-9, period, 4, step)
    assert response.size == 4 * 64 + 1
    assert np.abs(response[:64]).max() < 1e-3
    assert np.allclose(response[65:127], 0.5, atol=1e-3)


def test_latch_faults_both_rails_and_middle():
    levels = {"a": 0.01, "b": 1.18, "c": 0.6, "d": 0.2}
    assert latch_faults(levels, 1.2) == [("c", 0.6), ("d", 0.2)]
    assert latch_faults({"d": 0.2, "c": 0.6}, 1.2) == [("d", 0.2), ("c", 0.6)]
    with pytest.raises(ValueError):
        latch_faults({}, 1.2)
    with pytest.raises(ValueError):
        latch_faults({"a": float("nan")}, 1.2)


def test_transient_op_fallback():
    assert fell_back_to_transient_op("Note: Transient op started\n")
    assert fell_back_to_transient_op("Warning: source stepping failed\n")
    assert not fell_back_to_transient_op("Note: Dynamic gmin stepping completed\n")


def test_value_at_interpolates_and_refuses_outside():
    times = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert value_at(times, values, 1.5) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        value_at(times, values, 2.5)


def test_excursion_keeps_the_sign_of_the_larger_side():
    times = np.linspace(0, 10, 101)
    rise = np.where((times > 2) & (times < 3), 0.5, 0.0)
    dip = np.where((times > 6) & (times < 7), -0.8, 0.0)
    assert excursion(times, rise + dip, 0, 10, 0.0) == pytest.approx(-0.8)
    assert excursion(times, -rise - dip, 0, 10, 0.0) == pytest.approx(0.8)
    # the window excludes the dip
    assert excursion(times, rise + dip, 0, 5, 0.0) == pytest.approx(0.5)
    assert excursion(times, rise + dip + 1.0, 0, 5, 1.0) == pytest.approx(0.5)


def test_excursion_needs_the_window_inside_the_waveform():
    times = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        excursion(times, times, 5, 12, 0.0)
    with pytest.raises(ValueError):
        excursion(times, times, 3.01, 3.02, 0.0)


def test_true_op_required(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        require_true_op(tmp_path)
    (tmp_path / "run.log").write_text("Note: Starting true gmin stepping\nNote: Transient op started\n")
    with pytest.raises(SystemExit, match="transient"):
        require_true_op(tmp_path)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    require_true_op(tmp_path)


def test_drift_before_an_exponential_approach():
    times = np.linspace(0, 10, 1001)
    rising = 1 - np.exp(-times)
    # from 8 to 10 the approach moves by exp(-8) - exp(-10), read from the value at 10
    expected = np.exp(-10) - np.exp(-8)
    assert drift_before(times, rising, 10, 2) == pytest.approx(expected, rel=1e-3)
    assert drift_before(times, -rising, 10, 2) == pytest.approx(-expected, rel=1e-3)
    assert drift_before(times, rising, 10, 4) == pytest.approx(np.exp(-10) - np.exp(-6), rel=1e-3)


def test_drift_before_needs_a_window_inside_the_waveform():
    times = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        drift_before(times, times, 1, 2)
    with pytest.raises(ValueError):
        drift_before(times, times, 5, 0)


def test_require_reached_passes_a_full_run():
    require_reached(1e-4, 1e-4)
    require_reached(1.000001e-4, 1e-4)


@pytest.mark.parametrize("reached, stop", [(5e-5, 1e-4), (2.0003e-5, 1e-4), (9.99e-5, 1e-4)])
def test_require_reached_stops_an_aborted_run(reached, stop):
    with pytest.raises(ValueError, match="stopped at"):
        require_reached(reached, stop)


@pytest.mark.parametrize("reached, stop", [(float("nan"), 1e-4), (1e-4, float("inf")), (1e-4, 0.0), (1e-4, -1e-4)])
def test_require_reached_rejects_garbled(reached, stop):
    with pytest.raises(ValueError, match="cannot compare"):
        require_reached(reached, stop)


@pytest.mark.parametrize("sign", [1, -1])
def test_release_kick_known_answer(sign):
    from ventap.benchdata import release_kick

    times = np.linspace(0, 200e-9, 20001)
    since = np.clip(times - 50e-9, 0, None)
    decay = np.exp(-since / 5e-9)
    line = 0.45 + np.where(times >= 50e-9, sign * 0.08 * decay - 0.004 * (1 - decay), 0.0)
    kick, residue = release_kick(times, line, 50e-9, 50e-9, 20e-9, 1e-9)
    assert kick == pytest.approx(sign * 0.08, abs=1e-4)
    assert residue == pytest.approx(sign * 0.08 * np.exp(-4) - 0.004 * (1 - np.exp(-4)), abs=2e-6)


def test_release_kick_outside_the_waveform_fails():
    from ventap.benchdata import release_kick

    times = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        release_kick(times, np.full(times.size, 0.45), 50e-9, 50e-9, 20e-9, 1e-9)
