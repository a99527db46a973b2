import math
from pathlib import Path

import numpy as np
import pytest

from ventap import TAPS, UNIT_CURRENT_A, UNITS, model
from ventap.coefficients import design_weights, held_amplitude, held_stopband_db
from ventap.modulator import modulate, tone
from ventap.spectra import impulse_stopband_db, sndr_db
from ventap.stimulus import seeded_stream

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = model.PERIOD_S
DT = PERIOD / model.STEPS
FULL_SCALE = UNITS * UNIT_CURRENT_A
WEIGHTS = np.array(model.DESIGN_WEIGHTS, dtype=float)


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.build(folder)
    return folder


def quiet(**changes):
    params = {**model.DEFAULTS, **{name: 0.0 for name in model.TERMS.values()}}
    params.update(changes)
    return params


def repeating(pattern, count):
    return np.resize(np.array([int(c) for c in pattern]), count)


def reference(bits, params):
    """Per-clock averages of the designed filter with delays of zero: the
    level and the charge of the switching units pass the pole, whose state
    is followed from edge to edge. The taps hold 0 before the stream."""
    w = np.array([params[f"weight_{k}"] for k in range(TAPS)])
    tau = params["pole_s"]
    history = np.r_[np.zeros(TAPS + 1, dtype=int), bits]
    now = np.array([history[TAPS + 1 + n - np.arange(TAPS)] for n in range(bits.size)])
    before = np.array([history[TAPS + n - np.arange(TAPS)] for n in range(bits.size)])
    level = (2 * now - 1) @ w
    y = level / w.sum()
    switching = (now != before) & (w > 0)
    neighbours = np.zeros_like(now)
    neighbours[:, 1:] += switching[:, :-1]
    neighbours[:, :-1] += switching[:, 1:]
    unit_charge = (params["q0_c"] + params["qn_c"] * neighbours
                   + (params["q1_c"] * y + params["q2_c"] * np.abs(y))[:, None])
    charge = (switching * w * unit_charge).sum(axis=1)

    target = params["unit_current_a"] * level
    decay = math.exp(-PERIOD / tau)
    spread = tau / PERIOD * (1 - decay)
    state = -params["unit_current_a"] * w.sum()
    averages = np.empty(bits.size)
    for n in range(bits.size):
        state += charge[n] / tau
        averages[n] = target[n] + (state - target[n]) * spread
        state = target[n] + (state - target[n]) * decay
    return averages


def impulse_reference(params, delay_steps):
    """The isolated 0 on the output step grid, each tap's pulse moved by its
    delay in steps, through the pole."""
    count = model.IMPULSE_PERIODS * model.STEPS
    drive = np.zeros(count)
    for k in range(TAPS):
        start = k * model.STEPS + delay_steps[k]
        drive[start: start + model.STEPS] -= 2 * params["unit_current_a"] * params[f"weight_{k}"]
    decay = math.exp(-DT / params["pole_s"])
    response = np.zeros(count)
    for j in range(count - 1):
        response[j + 1] = drive[j] + (response[j] - drive[j]) * decay
    return response


# parameter files

def test_defaults_are_the_design_values():
    assert list(model.DESIGN_WEIGHTS) == list(design_weights())
    assert model.DEFAULTS["unit_current_a"] == UNIT_CURRENT_A
    assert model.read_params(CASES / "model_params_tt.txt") == model.DEFAULTS


def test_params_round_trip(tmp_path):
    params = dict(model.DEFAULTS, q0_c=-5.1e-17, qn_c=3.3e-18, q1_c=1.0 / 3 * 1e-16,
                  weight_7=10.25, delay_4=1.234e-10, seed=42.0)
    model.write_params(tmp_path / "params.txt", params)
    assert model.read_params(tmp_path / "params.txt") == params


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "no_value"])
def test_bad_params_file_fails(case):
    with pytest.raises(ValueError):
        model.read_params(CASES / f"model_params_{case}.txt")


@pytest.mark.parametrize("change", [
    {"weight_3": -1.0}, {"pole_s": 0.0}, {"delay_0": PERIOD}, {"q1_c": math.nan},
    {"seed": 1.5}, {"noise_a_rthz": -1e-12}])
def test_bad_params_value_fails(tmp_path, change):
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "params.txt", {**model.DEFAULTS, **change})


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["garbled", "unknown", "no_value"])
def test_model_stops_on_bad_params_file(workdir, case):
    with pytest.raises(RuntimeError, match="model run failed"):
        model.record(CASES / f"model_params_{case}.txt", workdir, 32, 0)


def test_model_defaults_match_python_defaults(workdir):
    own = model.record(None, workdir, 300, 50)
    written = model.record(model.DEFAULTS, workdir, 300, 50)
    assert np.array_equal(own, written)


# filter, pole and delays

def test_record_is_the_designed_filter(workdir):
    bits = seeded_stream(2000, seed=3)
    got = model.record(quiet(), workdir, 1900, 100, bits)
    assert np.abs(got - reference(bits, quiet())[100:]).max() < 1e-12 * FULL_SCALE
    levels = np.convolve(2 * bits - 1, WEIGHTS)[: bits.size] * UNIT_CURRENT_A
    assert np.abs(got - levels[100:]).max() > 0.01 * FULL_SCALE


def test_every_term_follows_its_equation(workdir):
    params = quiet(q0_c=40e-18, qn_c=-25e-18, q1_c=-90e-18, q2_c=30e-18)
    bits = seeded_stream(1500, seed=5)
    got = model.record(params, workdir, 1400, 100, bits)
    assert np.abs(got - reference(bits, params)[100:]).max() < 1e-12 * FULL_SCALE


@pytest.mark.parametrize("q0_c", [30e-18, -12e-18])
def test_q0_offset_per_transition(workdir, q0_c):
    # 0011 holds the level at zero and switches 96 units on every edge,
    # none of them beside another switching tap
    bits = repeating("0011", 600)
    plain = model.record(quiet(), workdir, 400, 200, bits)
    offset = model.record(quiet(q0_c=q0_c, qn_c=1e-15), workdir, 400, 200, bits)
    assert np.abs(plain).max() < 1e-12 * FULL_SCALE
    assert np.allclose(offset - plain, 96 * q0_c / PERIOD, rtol=1e-9, atol=0)


def test_qn_counts_switching_neighbours(workdir):
    # 01 switches every tap on every edge: 189 units have two switching
    # neighbours of non-zero weight and the end taps (weight 1) one
    bits = repeating("01", 600)
    plain = model.record(quiet(), workdir, 400, 200, bits)
    shifted = model.record(quiet(qn_c=10e-18), workdir, 400, 200, bits)
    assert np.allclose(shifted - plain, (190 * 2 + 2 * 1) * 10e-18 / PERIOD, rtol=1e-9, atol=0)


@pytest.mark.parametrize("term, odd", [("q1_c", True), ("q2_c", False)])
def test_level_terms_at_both_signs(workdir, term, odd):
    # 0111 and 1000 hold y at +0.5 and -0.5 and switch 96 units a clock on average
    q = 50e-18
    results = {}
    for pattern, y in (("0111", 0.5), ("1000", -0.5)):
        bits = repeating(pattern, 600)
        plain = model.record(quiet(), workdir, 400, 200, bits)
        assert np.allclose(plain, y * FULL_SCALE, rtol=1e-12, atol=0)
        changed = model.record(quiet(**{term: q}), workdir, 400, 200, bits)
        results[y] = (changed - plain).mean()
    expected = 96 * q * 0.5 / PERIOD
    assert results[0.5] == pytest.approx(expected, rel=1e-9)
    assert results[-0.5] == pytest.approx(-expected if odd else expected, rel=1e-9)


def test_pole_step_response(workdir):
    params = quiet(pole_s=1.1e-9)
    got = model.impulse(params, workdir)
    assert got.size == model.IMPULSE_PERIODS * model.STEPS
    assert np.abs(got - impulse_reference(params, [0] * TAPS)).max() < 1e-12 * FULL_SCALE
    assert np.abs(got - impulse_reference(quiet(pole_s=2.2e-9), [0] * TAPS)).max() > 0.01 * FULL_SCALE


def test_pure_delay_shifts_the_impulse(workdir):
    plain = model.impulse(quiet(), workdir)
    delayed = model.impulse(quiet(**{f"delay_{k}": 8 * DT for k in range(TAPS)}), workdir)
    assert np.abs(delayed[:8]).max() == 0
    assert np.abs(delayed[8:] - plain[:-8]).max() < 1e-12 * FULL_SCALE


def test_each_tap_takes_its_own_delay(workdir):
    steps = [(7 * k) % 40 for k in range(TAPS)]
    params = quiet(**{f"delay_{k}": steps[k] * DT for k in range(TAPS)})
    got = model.impulse(params, workdir)
    assert np.abs(got - impulse_reference(params, steps)).max() < 1e-12 * FULL_SCALE


def test_default_stopband_is_held_design_and_pole(workdir):
    # the held design's response times the pole's, over the stopband
    freqs = np.linspace(1 / 8, 1 / 2, 20001)
    pole = 1 / np.sqrt(1 + (2 * np.pi * freqs * model.DEFAULTS["pole_s"] / PERIOD) ** 2)
    expected = -20 * np.log10((held_amplitude(WEIGHTS, freqs) * pole).max() / WEIGHTS.sum())
    response = model.impulse(model.DEFAULTS, workdir)
    got = impulse_stopband_db(response, DT, 1 / PERIOD)
    assert got == pytest.approx(expected, abs=0.02)
    assert got > held_stopband_db(WEIGHTS) + 5


# power-down, mute and noise

def test_outputs_in_power_down_and_while_muted(workdir):
    params = dict(model.DEFAULTS, noise_a_rthz=1e-9, gain_noise_rthz=1e-8, q0_c=20e-18,
                  wake_error=0.2)
    run = model.wake(params, workdir, 200)
    down = run["pd"] == 1
    muted = (run["mute"] == 1) & ~down
    live = run["ready"] == 1
    assert down[:8].all() and down[-8:].all() and muted.sum() > 50 and live.sum() > 50
    assert np.all(run["outp"][down] == 0) and np.all(run["outn"][down] == 0)
    assert np.all(run["outp"][muted] == run["outn"][muted])
    assert np.abs(run["outp"][live] - run["outn"][live]).min() > 0


@pytest.mark.parametrize("error", [0.2, -0.1])
def test_wake_gain_recovers_from_the_drivers_release(workdir, error):
    tau = 50e-9
    run = model.wake(dict(model.DEFAULTS, pole_s=1e-12, wake_error=error, line_tau_s=tau), workdir, 200)
    total = run["outp"] + run["outn"]
    released = np.flatnonzero((run["pd"] == 0) & (total > 0))
    first = released[0]
    steps = np.arange(40)
    expected = FULL_SCALE * (1 - error * np.exp(-steps * PERIOD / tau))
    assert total[first + steps] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["noise_a_rthz", "gain_noise_rthz"])
def test_noise_density(workdir, name):
    density = 2e-9
    bits = seeded_stream(20100, seed=7)
    plain = model.record(quiet(), workdir, 20000, 100, bits)
    noisy = model.record(quiet(**{name: density}), workdir, 20000, 100, bits)
    again = model.record(quiet(**{name: density}), workdir, 20000, 100, bits)
    assert np.array_equal(noisy, again)
    expected = density * math.sqrt(1 / PERIOD / 2)
    if name == "noise_a_rthz":
        samples = noisy - plain
    else:
        large = np.abs(plain) > 0.2 * FULL_SCALE
        samples = (noisy - plain)[large] / plain[large]
    assert np.std(samples) == pytest.approx(expected, rel=0.04)
    other = model.record(quiet(**{name: density, "seed": 2.0}), workdir, 20000, 100, bits)
    assert not np.array_equal(other, noisy)


# figures

def test_quantizer_sndr_is_the_designed_filter(workdir):
    bits = modulate(tone(model.SAMPLES + model.LEAD_IN))
    got = sndr_db(model.record(quiet(), workdir, model.SAMPLES, model.LEAD_IN, bits))
    levels = np.convolve(2 * bits - 1, WEIGHTS)[: bits.size]
    assert got == pytest.approx(sndr_db(levels, model.LEAD_IN), abs=0.02)
    assert got > 80


def test_figures_report_each_term(workdir):
    params = dict(model.DEFAULTS, q0_c=36e-12 * UNIT_CURRENT_A, noise_a_rthz=3e-9)
    got = model.figures(params, workdir, samples=32768, lead_in=256)
    assert set(got) == {"sndr_db", "sndr_quantizer_db", "sndr_q0_db", "sndr_qn_db", "sndr_q1_db",
                        "sndr_q2_db", "sndr_noise_db", "sndr_gain_noise_db", "model_stopband_db"}
    assert all(math.isfinite(value) for value in got.values())
    for term in ("qn", "q1", "q2", "gain_noise"):
        assert got[f"sndr_{term}_db"] == got["sndr_quantizer_db"]
    assert got["sndr_q0_db"] < got["sndr_quantizer_db"] - 10
    assert got["sndr_noise_db"] < got["sndr_quantizer_db"] - 3
    assert got["sndr_db"] < min(got["sndr_q0_db"], got["sndr_noise_db"])
    assert 40 < got["model_stopband_db"] < 50


# runs that cannot give a record

def fake_simulator(folder, body):
    script = Path(folder) / "fake_record"
    script.write_text("#!/bin/sh\nfor arg; do case $arg in +ventap_out=*) out=${arg#+ventap_out=};; "
                      "esac; done\n" + body + "\n")
    script.chmod(0o755)
    return script


@pytest.mark.parametrize("body", [
    'printf "1e-4\\n1e-4\\n" > "$out"',
    'yes 1e-4 | head -n 99 > "$out"; echo nan >> "$out"',
    'yes 1e-4 | head -n 100 > "$out"; exit 1',
    'exit 0',
])
def test_short_or_broken_record_fails(tmp_path, body):
    with pytest.raises(RuntimeError):
        model.record(None, tmp_path, 100, 0, executable=fake_simulator(tmp_path, body))


def test_record_checks_its_stream(tmp_path):
    with pytest.raises(ValueError):
        model.record(None, tmp_path, 100, 0, bits=np.ones(99, dtype=int))
    with pytest.raises(ValueError):
        model.record(None, tmp_path, 0, 0)


def test_build_fails_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not installed"):
        model.build(tmp_path / "work")


def test_icarus_gives_the_same_record(workdir, tmp_path):
    params = dict(model.DEFAULTS, q0_c=40e-18, qn_c=-25e-18, q1_c=-90e-18, q2_c=30e-18,
                  noise_a_rthz=1e-9, gain_noise_rthz=1e-8, delay_5=3e-10, delay_11=1.1e-10)
    bits = seeded_stream(400, seed=11)
    icarus = model.build(tmp_path, simulator="icarus")
    got = model.record(params, tmp_path, 350, 50, bits, executable=icarus)
    assert np.array_equal(got, model.record(params, workdir, 350, 50, bits))
