from pathlib import Path

import numpy as np
import pytest

from ventap.stimulus import (
    PERIOD_S, bit_points, clock_line, clock_points, seeded_stream, write_bit_source,
    write_clock_source)

CASES = Path(__file__).parent / "cases"


def parse_pwl(text):
    body = text[text.index("pwl(") + 4: text.rindex(")")].replace("+", " ").split()
    values = [float(token[:-1]) * 1e-9 if token.endswith("n") else float(token) for token in body]
    return np.array(values[0::2]), np.array(values[1::2])


def test_bit_source_matches_stored_case(tmp_path):
    path = tmp_path / "din.spice"
    text = write_bit_source(path, "vdin", "din_src", "0", [0, 1, 1, 0, 1], 1.2, delay=1e-9)
    assert path.read_text() == text
    assert text == (CASES / "din_01101.spice").read_text()


def test_bit_source_level_at_each_clock_edge(tmp_path):
    bits = seeded_stream(64, seed=3)
    delay = 2e-9
    text = write_bit_source(tmp_path / "din.spice", "vdin", "din", "0", bits, 1.08, delay=delay)
    assert text.startswith("vdin din 0 pwl(\n+ ")
    times, values = parse_pwl(text)
    assert np.all(np.diff(times) > 0)
    edges = delay + PERIOD_S * np.arange(bits.size)
    assert np.allclose(np.interp(edges, times, values), 1.08 * bits)

    # half a period later the next bit is fully settled
    later = np.interp(edges[:-1] + 0.5 * PERIOD_S + 25e-12, times, values)
    assert np.allclose(later, 1.08 * bits[1:])


def test_data_edge_sits_at_the_phase():
    points = bit_points([0, 1], 1.2, delay=1e-9, phase=0.25)
    middle = 1e-9 + 0.25 * PERIOD_S
    assert points[1] == pytest.approx((middle - 25e-12, 0.0))
    assert points[2] == pytest.approx((middle + 25e-12, 1.2))


def test_pulse_clock_crosses_mid_rail_on_time():
    line = clock_line("vclk", "clk", "0", 1.2, delay=1e-9)
    assert line == "vclk clk 0 pulse(0 1.2 0.975000n 0.050000n 0.050000n 1.903125n 3.906250n)\n"


def test_pwl_clock_stops_low(tmp_path):
    text = write_clock_source(tmp_path / "clk.spice", "vclk", "clk", "0", 1.2, delay=1e-9, cycles=3)
    times, values = parse_pwl(text)
    assert values[-1] == 0
    assert np.count_nonzero(np.diff(values) > 0) == 3
    rising = np.interp(1e-9 + PERIOD_S * np.arange(3), times, values)
    assert np.allclose(rising, 0.6)
    assert len(clock_points(3, 1.2, delay=1e-9)) == 13


def test_seeded_stream_repeats():
    first = seeded_stream(2000, seed=7)
    assert np.array_equal(first, seeded_stream(2000, seed=7))
    assert not np.array_equal(first, seeded_stream(2000, seed=8))
    assert set(np.unique(first)) == {0, 1}
    assert abs(first.mean() - 0.5) < 0.3


@pytest.mark.parametrize("bits, name, phase", [
    ([0, 2, 1], "vdin", 0.5),
    ([], "vdin", 0.5),
    ([0, 1], "idin", 0.5),
    ([0, 1], "vdin", 1.0),
])
def test_bad_bit_source_fails(tmp_path, bits, name, phase):
    with pytest.raises(ValueError):
        write_bit_source(tmp_path / "x.spice", name, "a", "0", bits, 1.2, delay=1e-9, phase=phase)
