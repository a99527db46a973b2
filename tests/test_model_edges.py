import numpy as np
import pytest

from benches.model import PATTERNS, edge_runs
from test_edge import WEIGHTS, bit_wave

PERIOD = 3.90625e-9
STEP = 2e-12
RESISTANCE = 1500.0
UNIT = 1.6e-6
STOPS = {"still": 6.6, "against": 4.6, "level": 6.6, "level_low": 6.6}


def write_run(folder, name, rising, falling):
    pattern = PATTERNS[name]
    times = np.arange(0, STOPS[name] * PERIOD, STEP)
    corners = [(0.0, 0.0)]
    for edge in PERIOD * (0.5 + np.arange(8)):
        corners += [(edge - 25e-12, 0.0), (edge + 25e-12, 1.2), (edge + PERIOD / 2 - 25e-12, 1.2),
                    (edge + PERIOD / 2 + 25e-12, 0.0)]
    clock = np.interp(times, *zip(*corners))
    current = sum(units * UNIT * bit_wave(times, pattern, tap, rising, falling, 2e-12, PERIOD) for tap, units in WEIGHTS.items())
    columns = {"v(clk)": clock, "v(rl_p)": np.full(times.size, 1.2 - 300e-6 * RESISTANCE),
               "v(rl_n)": np.full(times.size, 1.2), "v(outp)": 0.96 - current * RESISTANCE / 2,
               "v(outn)": 0.96 + current * RESISTANCE / 2}
    for tap in WEIGHTS:
        wave = bit_wave(times, pattern, tap, rising, falling, 200e-12, PERIOD)
        columns[f"v(xdut.xdac.sp{tap})"] = 0.6 + 0.6 * wave
        columns[f"v(xdut.xdac.sn{tap})"] = 0.6 - 0.6 * wave
    names = list(columns)
    table = np.column_stack([times] + [columns[n] for n in names])
    np.savetxt(folder / f"edge_{name}.txt", table, header=" ".join(["time"] + names), comments="")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("high, low", [(7e-12, 6e-12), (6e-12, 7e-12)])
def test_edge_figures_known_answer(tmp_path, sign, high, low):
    write_run(tmp_path, "still", 300e-12 + sign * 5e-12, 300e-12 - sign * 5e-12)
    write_run(tmp_path, "against", 306e-12 + sign * 5e-12, 306e-12 - sign * 5e-12)
    write_run(tmp_path, "level", 300e-12 + sign * high, 300e-12 - sign * high)
    write_run(tmp_path, "level_low", 300e-12 + sign * low, 300e-12 - sign * low)
    figures = edge_runs(tmp_path, WEIGHTS, 1.2, UNIT)
    assert figures["asymmetry_ps"] == pytest.approx(14.0, abs=0.3)
    assert figures["pattern_spread_ps"] == pytest.approx(6.0, abs=0.1)
    rising, falling = figures["delays"]["still"][11]
    assert np.mean(rising) - np.mean(falling) == pytest.approx(sign * 10e-12, abs=0.3e-12)


def test_edge_figures_fail_without_a_run(tmp_path):
    write_run(tmp_path, "still", 300e-12, 300e-12)
    write_run(tmp_path, "against", 300e-12, 300e-12)
    write_run(tmp_path, "level", 300e-12, 300e-12)
    with pytest.raises(ValueError):
        edge_runs(tmp_path, WEIGHTS, 1.2, UNIT)


def test_edge_run_off_the_static_unit_current_fails(tmp_path):
    for name in PATTERNS:
        write_run(tmp_path, name, 300e-12, 300e-12)
    with pytest.raises(ValueError):
        edge_runs(tmp_path, WEIGHTS, 1.2, 1.05 * UNIT)
