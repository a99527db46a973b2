import math
from pathlib import Path

import numpy as np
import pytest

from ventap import TAPS, UNITS
from ventap import extract
from ventap.edge import switch_delays, tap_bit, window_charge

CASES = Path(__file__).parent / "cases"
PERIOD = 3.90625e-9
UNIT = 1.5625e-6
DESIGN = {tap: units for tap, units in enumerate((0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21,
                                                  21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0)) if units}
PATTERNS = {"still": (0, 0, 1, 1), "against": (0, 1), "level": (0, 1, 1, 1), "level_low": (1, 0, 0, 0)}
WINDOWS = {"still": (2, 6), "against": (2, 4), "level": (2, 6), "level_low": (2, 6)}


def synthetic_run(pattern, last, terms, delay=150e-12, step=1e-12):
    """Differential current of ideal units that switch delay after each
    clock edge and leave the charge q0 + qn n + q1 y + q2 |y| as a 20 ps pulse."""
    q0, qn, q1, q2 = terms
    edges = (np.arange(last + 1) + 0.5) * PERIOD
    times = np.arange(0, edges[-1] + PERIOD / 2, step)
    current = np.zeros_like(times)
    for tap, units in DESIGN.items():
        bits = np.full(times.size, tap_bit(pattern, tap, -1), dtype=float)
        for edge, at in enumerate(edges):
            bits[times >= at + delay] = tap_bit(pattern, tap, edge)
        current += units * UNIT * (2 * bits - 1)
    for edge, at in enumerate(edges):
        switched = {tap for tap in DESIGN if tap_bit(pattern, tap, edge) != tap_bit(pattern, tap, edge - 1)}
        level = sum(units * (2 * tap_bit(pattern, tap, edge) - 1) for tap, units in DESIGN.items()) / UNITS
        for tap in switched:
            neighbours = len(switched & {tap - 1, tap + 1})
            charge = DESIGN[tap] * (q0 + qn * neighbours + q1 * level + q2 * abs(level))
            pulse = (times >= at + delay) & (times < at + delay + 20e-12)
            current[pulse] += charge / 20e-12
    return times, current, edges


def extracted_terms(terms, runs=PATTERNS):
    rows, charges = [], []
    for name, pattern in runs.items():
        first, last = WINDOWS[name]
        times, current, edges = synthetic_run(pattern, last, terms)
        static = current[0]
        extract.check_level(static, pattern, DESIGN, UNIT)
        rows.append(extract.charge_row(pattern, DESIGN, first, last))
        charges.append(window_charge(times, current, edges, first, last, static))
    return extract.transition_charges(rows, charges)


def test_known_transition_charges_read_back():
    terms = (-5.6e-17, -3.9e-17, 4.2e-17, -1.7e-17)
    found = extracted_terms(terms)
    for value, expected in zip(found, terms):
        assert value == pytest.approx(expected, rel=0.1)


def test_each_term_alone_lands_on_its_own_parameter():
    for index in range(4):
        terms = [0.0] * 4
        terms[index] = 5e-17
        found = extracted_terms(terms)
        assert found[index] == pytest.approx(5e-17, rel=0.1)
        assert np.all(np.abs(np.delete(found, index)) < 5e-18)


def test_swapped_level_runs_are_caught():
    times, current, _ = synthetic_run(PATTERNS["level_low"], 6, (0, 0, 0, 0))
    with pytest.raises(ValueError, match="static level"):
        extract.check_level(current[0], PATTERNS["level"], DESIGN, UNIT)


def test_inverted_current_is_caught():
    times, current, _ = synthetic_run(PATTERNS["level"], 6, (0, 0, 0, 0))
    extract.check_level(current[0], PATTERNS["level"], DESIGN, UNIT)
    with pytest.raises(ValueError, match="static level"):
        extract.check_level(-current[0], PATTERNS["level"], DESIGN, UNIT)


def test_charge_rows_count_neighbours_and_level():
    still = extract.charge_row(PATTERNS["still"], DESIGN, 2, 6)
    against = extract.charge_row(PATTERNS["against"], DESIGN, 2, 4)
    level = extract.charge_row(PATTERNS["level"], DESIGN, 2, 6)
    low = extract.charge_row(PATTERNS["level_low"], DESIGN, 2, 6)
    # every unit switches twice in each window
    for row in (still, against, level, low):
        assert row[0] == 2 * UNITS
    assert still[1] == 0 and still[2] == 0 and still[3] == 0
    # taps 3 and 20 have one neighbour of non-zero weight
    assert against[1] == 2 * (2 * UNITS - DESIGN[3] - DESIGN[20])
    assert level[2] == pytest.approx(0.5 * 2 * UNITS)
    assert low[2] == pytest.approx(-0.5 * 2 * UNITS)
    assert level[3] == low[3] == pytest.approx(0.5 * 2 * UNITS)


def test_patterns_that_cannot_separate_the_terms_fail():
    rows = [extract.charge_row(PATTERNS["level"], DESIGN, 2, 6)] * 2 + [
        extract.charge_row(PATTERNS["still"], DESIGN, 2, 6),
        extract.charge_row(PATTERNS["against"], DESIGN, 2, 4)]
    with pytest.raises(ValueError, match="separate"):
        extract.transition_charges(rows, [0.0] * 4)
    with pytest.raises(ValueError):
        extract.transition_charges(rows[:3], [0.0] * 3)


def test_window_charge_outside_the_edges_fails():
    times, current, edges = synthetic_run(PATTERNS["still"], 6, (0, 0, 0, 0))
    with pytest.raises(ValueError):
        window_charge(times, current, edges, 2, 7, 0.0)


def test_tap_weights_read_back():
    resistance = 1560.0
    zeros = 0.477
    alone = {tap: zeros - 2 * units * 1.6e-6 * resistance for tap, units in DESIGN.items()}
    unit_current, weights = extract.tap_weights(zeros, alone, resistance)
    assert unit_current == pytest.approx(1.6e-6, rel=1e-9)
    assert weights.size == TAPS
    for tap in range(TAPS):
        assert weights[tap] == pytest.approx(DESIGN.get(tap, 0), abs=1e-9)
    assert weights.sum() == pytest.approx(UNITS)


def test_tap_weights_with_a_tap_of_the_wrong_sign_fail():
    resistance = 1560.0
    alone = {tap: 0.4 - 2 * units * 1.6e-6 * resistance for tap, units in DESIGN.items()}
    alone[7] = 0.4 + 0.01
    with pytest.raises(ValueError, match="tap 7"):
        extract.tap_weights(0.4, alone, resistance)
    with pytest.raises(ValueError):
        extract.tap_weights(0.4, {}, resistance)
    with pytest.raises(ValueError):
        extract.tap_weights(0.4, {30: 0.39}, resistance)


def test_pure_delay_reads_back():
    edges = (np.arange(7) + 0.5) * PERIOD
    times = np.arange(0, edges[-1] + PERIOD / 2, 1e-12)
    delays = {}
    for tap in DESIGN:
        bits = np.full(times.size, tap_bit(PATTERNS["still"], tap, -1), dtype=float)
        for edge, at in enumerate(edges):
            bits[times >= at + 200e-12 + 1e-12 * tap] = tap_bit(PATTERNS["still"], tap, edge)
        difference = 2 * bits - 1 + 1e-3 * np.sin(times / 1e-9)
        delays[tap] = switch_delays(times, edges, difference, PATTERNS["still"], tap, 2, 6)
    weights = np.array([DESIGN.get(tap, 0) for tap in range(TAPS)], dtype=float)
    result = extract.tap_delays([delays], weights)
    for tap in DESIGN:
        assert result[tap] == pytest.approx(200e-12 + 1e-12 * tap, abs=2e-12)
    assert result[0] == pytest.approx(np.mean([result[tap] for tap in DESIGN]))
    assert extract.delay_spread(result, weights) == pytest.approx(
        1e-12 * np.std(list(DESIGN)), abs=1e-13)


def test_tap_delays_must_cover_the_driven_taps():
    weights = np.array([DESIGN.get(tap, 0) for tap in range(TAPS)], dtype=float)
    delays = {tap: (np.array([1e-10]), np.array([1e-10])) for tap in list(DESIGN)[1:]}
    with pytest.raises(ValueError):
        extract.tap_delays([delays], weights)
    with pytest.raises(ValueError):
        extract.tap_delays([], weights)


def test_tap_delays_average_the_patterns_and_directions():
    weights = np.array([DESIGN.get(tap, 0) for tap in range(TAPS)], dtype=float)
    still = {tap: (np.array([100e-12, 110e-12]), np.array([90e-12])) for tap in DESIGN}
    against = {tap: (np.array([200e-12]), np.array([150e-12])) for tap in DESIGN}
    for order in ([still, against], [against, still]):
        result = extract.tap_delays(order, weights)
        assert result[10] == pytest.approx((97.5e-12 + 175e-12) / 2)


def test_known_pole_reads_back():
    freqs = np.logspace(4, 9, 51)
    tau = 2.4e-9
    assert extract.dominant_pole(freqs, -3120 / (1 + 2j * np.pi * freqs * tau)) == pytest.approx(tau, rel=1e-3)
    assert extract.dominant_pole(freqs, 3120 / (1 + 2j * np.pi * freqs * tau)) == pytest.approx(tau, rel=1e-3)


def test_pole_with_a_far_second_pole_and_a_slow_doublet():
    freqs = np.logspace(3, 8, 51)
    response = 1.1e4 / ((1 + 2j * np.pi * freqs * 78e-9) * (1 + 2j * np.pi * freqs * 1e-9))
    response *= (1 + 2j * np.pi * freqs * 20e-6) / (1 + 2j * np.pi * freqs * 21e-6)
    assert extract.dominant_pole(freqs, response) == pytest.approx(78e-9, rel=0.05)


def test_a_response_without_one_dominant_pole_fails():
    freqs = np.logspace(4, 9, 51)
    with pytest.raises(ValueError, match="45 degrees"):
        extract.dominant_pole(freqs, 1 + 2j * np.pi * freqs * 1e-9)
    with pytest.raises(ValueError, match="45 degrees"):
        extract.dominant_pole(freqs, 1 / (1 + 2j * np.pi * freqs * 1e-12))
    with pytest.raises(ValueError, match="dominant pole"):
        extract.dominant_pole(freqs, 1 / (1 + 2j * np.pi * freqs * 1e-8) ** 2)
    with pytest.raises(ValueError):
        extract.dominant_pole(freqs[:2], np.ones(2))


def test_band_power_of_white_and_flicker_noise():
    freqs = np.logspace(3, 6, 31)
    assert extract.band_power(freqs, np.full(31, 2e-9), 1e3, 1e6) == pytest.approx(4e-18 * (1e6 - 1e3))
    flicker = np.sqrt(1e-12 / freqs)
    assert extract.band_power(freqs, flicker, 1e3, 1e6) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)


def test_band_power_needs_the_whole_band():
    freqs = np.logspace(3, 5, 21)
    with pytest.raises(ValueError, match="cover"):
        extract.band_power(freqs, np.full(21, 1e-9), 1e3, 1e6)
    with pytest.raises(ValueError):
        extract.band_power(np.logspace(3, 6, 31), np.full(31, -1e-9), 1e3, 1e6)


def test_gain_noise_reads_back_and_keeps_its_order():
    freqs = np.logspace(3, 6, 31)
    balanced = np.full(31, 80e-9)
    gain = 2e-8
    loaded = np.sqrt(balanced ** 2 + (gain * 0.477) ** 2)
    assert extract.gain_noise(freqs, loaded, balanced, 0.477, 1e3, 1e6) == pytest.approx(gain, rel=1e-6)
    assert extract.gain_noise(freqs, loaded, balanced, -0.477, 1e3, 1e6) == pytest.approx(gain, rel=1e-6)
    with pytest.raises(ValueError, match="noisier"):
        extract.gain_noise(freqs, balanced, loaded, 0.477, 1e3, 1e6)


def test_resistor_noise_ratio():
    density = math.sqrt(4 * extract.BOLTZMANN * 300.15 * 1560)
    assert extract.resistor_noise_ratio(density, 1560, 27) == pytest.approx(1)
    assert extract.resistor_noise_ratio(0.0, 1560, 27) == 0


def test_wake_error_from_the_residue():
    assert extract.wake_error(-3.9e-3, 20e-9, 116e-9, 8.6) == pytest.approx(
        8.6 * 3.9e-3 * math.exp(20 / 116))
    assert extract.wake_error(3.9e-3, 20e-9, 116e-9, 8.6) < 0
    with pytest.raises(ValueError):
        extract.wake_error(1e-3, 20e-9, 0.0, 8.6)


def test_largest_magnitude_in_both_orders():
    assert extract.largest([1e-12, -3e-12, 2e-12]) == -3e-12
    assert extract.largest([2e-12, -3e-12, 1e-12]) == -3e-12
    assert extract.largest([5e-12, -3e-12]) == 5e-12
    assert extract.largest([-3e-12, 5e-12]) == 5e-12
    with pytest.raises(ValueError):
        extract.largest([])
    with pytest.raises(ValueError):
        extract.largest([1.0, float("nan")])


def test_columns_read_and_bad_files_fail(tmp_path):
    frequency, columns = extract.read_columns(CASES / "extract_noise.txt", "frequency", ["onoise_spectrum"])
    assert frequency[0] == 1e3 and columns["onoise_spectrum"][0] == pytest.approx(7.9648582885e-08)
    with pytest.raises(ValueError, match="missing"):
        extract.read_columns(tmp_path / "absent.txt", "frequency", ["onoise_spectrum"])
    with pytest.raises(ValueError, match="lacks"):
        extract.read_columns(CASES / "extract_noise.txt", "frequency", ["inoise_spectrum"])
    with pytest.raises(ValueError, match="header"):
        extract.read_columns(CASES / "extract_noise.txt", "time", ["onoise_spectrum"])
    with pytest.raises(ValueError, match="not a number"):
        extract.read_columns(CASES / "extract_garbled.txt", "frequency", ["onoise_spectrum"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency onoise_spectrum\n 1e3\n")
    with pytest.raises(ValueError, match="table"):
        extract.read_columns(short, "frequency", ["onoise_spectrum"])


def test_held_waveform_keeps_the_period_averages():
    from ventap.spectra import _period_averages

    record = np.array([1.0, -2.0, 3.0, 0.5])
    times, values = extract.held_waveform(record, PERIOD, start=0.0)
    averages = _period_averages(times, values, 0.0, PERIOD)
    assert averages == pytest.approx(record, rel=1e-5)
    with pytest.raises(ValueError):
        extract.held_waveform([1.0, np.inf], PERIOD)


def deck_runs(text):
    """Parameters of each run of the model's edge deck, by the name in the
    comment above its transient."""
    params, runs, name = {}, {}, None
    for line in text.splitlines():
        if line.startswith(".param"):
            params.update(field.split("=") for field in line.split()[1:])
        elif line.startswith("alterparam"):
            key, value = line.split()[1].split("=")
            params[key] = value
        elif line.startswith("* ") and len(line.split()) == 2:
            name = line.split()[1]
        elif line.startswith("tran"):
            runs[name] = {key: float(value) for key, value in params.items() if not value.endswith(("n", "p"))}
    return runs


def test_edge_deck_plays_the_patterns_that_are_extracted():
    from benches.model import PATTERNS as BENCH_PATTERNS
    from ventap.edge import din_pulse, start_bits

    runs = deck_runs((Path(__file__).parent.parent / "benches" / "model_edge.sp").read_text())
    assert set(runs) == set(BENCH_PATTERNS)
    for name, pattern in BENCH_PATTERNS.items():
        run = runs[name]
        assert [run[f"start{k}"] for k in range(4)] == start_bits(pattern)
        played = tuple(1 - bit for bit in pattern) if run["invert"] else pattern
        assert (run["din_delay"], run["din_width"], run["din_period"]) == din_pulse(played)


def test_decks_take_the_corner_and_absolute_includes(tmp_path):
    from benches.model import DECKS, STDCELLS, compose

    for name in DECKS:
        deck = compose(name, tmp_path, "/run/header.spice", "/run/cells.spice", Path("/kit"))
        lines = deck.read_text().splitlines()
        assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", f".include /kit/{STDCELLS}"]
        includes = [line.split()[1] for line in lines if line.startswith(".include")]
        assert all(Path(path).is_absolute() for path in includes)
        assert any(path.endswith("cells/ventap.spice") for path in includes)
        assert (".option sparse" in lines) == (name == "small")


def test_failed_runs_are_found_in_the_log():
    from benches.model import FAILURES

    assert FAILURES.search("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 51\n") is None
    assert FAILURES.search("Warning: singular matrix:  check node iref\n") is None
    assert FAILURES.search("ok\nError: no such vector onoise_spectrum\n")
    assert FAILURES.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert FAILURES.search("run simulation(s) aborted\n")
