import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ventap import UNITS
from ventap.transfer import driver_weights, inl_figures, ones, read_states, state_label, states

TAPS = list(range(3, 21))
WEIGHTS = dict(zip(TAPS, [1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1]))


def codes():
    return np.array([ones(s, WEIGHTS) for s in states(TAPS)], dtype=float)


def test_states_cover_the_range_in_mirrored_pairs():
    found = codes()
    assert list(found) == [0, 16, 32, 48, 64, 80, 96, 96, 112, 128, 144, 160, 176, 192]
    assert len({state_label(s, TAPS) for s in states(TAPS)}) == 14


def test_inl_of_a_cubic():
    n = codes()
    x = (n - UNITS / 2) / (UNITS / 2)
    # 0.5 unit of cubic at the ends; the end-point line takes its slope out
    # and is 193/192 steps a unit
    levels = 5e-3 * n + 5e-3 * 0.5 * x ** 3
    expected = 0.5 * np.abs(x ** 3 - x).max() * 192 / 193
    figures = inl_figures(n, levels)
    assert figures["inl_units"] == pytest.approx(expected, rel=1e-6)
    assert figures["inl_odd_units"] == pytest.approx(expected, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(5.0 * 193 / 192, rel=1e-9)


def test_even_bow_has_no_odd_part():
    n = codes()
    x = (n - UNITS / 2) / (UNITS / 2)
    levels = 5e-3 * n + 5e-3 * 0.3 * (1 - x ** 2)
    figures = inl_figures(n, levels)
    assert figures["inl_units"] == pytest.approx(0.3, rel=1e-6)
    assert figures["inl_odd_units"] == pytest.approx(0.0, abs=1e-9)


def test_inl_keeps_the_sign_of_a_falling_transfer_and_any_order():
    n = codes()
    levels = -5e-3 * n
    levels[3] += 5e-3 * 0.2
    order = np.arange(n.size)[::-1]
    assert inl_figures(n[order], levels[order])["inl_units"] == pytest.approx(0.2, rel=1e-6)
    assert inl_figures(n, levels)["inl_units"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("change", ["drop end", "nan", "no mirror", "flat"])
def test_inl_rejects_bad_input(change):
    n, levels = codes(), 5e-3 * codes()
    if change == "drop end":
        n, levels = n[:-1], levels[:-1]
    elif change == "nan":
        levels[4] = np.nan
    elif change == "no mirror":
        n[2] = 33
    else:
        levels[:] = 1.0
    with pytest.raises(ValueError):
        inl_figures(n, levels)


def write_rows(path, labels, plots=None, levels=None):
    plots = plots or [f"op{k + 1}" for k in range(len(labels))]
    levels = levels if levels is not None else np.linspace(0.5, -0.5, len(labels))
    path.write_text("\n" + "".join(f"state{k} {label} {level} {plot}\n"
                                   for k, (label, level, plot) in enumerate(zip(labels, levels, plots))))


def test_read_states_known_answer(tmp_path):
    labels = [state_label(s, TAPS) for s in states(TAPS)]
    write_rows(tmp_path / "t.txt", labels)
    assert np.allclose(read_states(tmp_path / "t.txt", labels), np.linspace(0.5, -0.5, 14))


def test_read_states_rejects_a_reused_operating_point(tmp_path):
    labels = [state_label(s, TAPS) for s in states(TAPS)]
    plots = [f"op{k + 1}" for k in range(14)]
    plots[5] = plots[4]
    write_rows(tmp_path / "t.txt", labels, plots)
    with pytest.raises(ValueError, match="share"):
        read_states(tmp_path / "t.txt", labels)


def test_read_states_rejects_wrong_label_missing_row_and_garble(tmp_path):
    labels = [state_label(s, TAPS) for s in states(TAPS)]
    write_rows(tmp_path / "t.txt", labels[:3] + [7] + labels[4:])
    with pytest.raises(ValueError, match="expected"):
        read_states(tmp_path / "t.txt", labels)
    write_rows(tmp_path / "t.txt", labels[:-1])
    with pytest.raises(ValueError):
        read_states(tmp_path / "t.txt", labels)
    (tmp_path / "t.txt").write_text("state0 0 x op1\n")
    with pytest.raises(ValueError):
        read_states(tmp_path / "t.txt", [0])
    with pytest.raises(ValueError, match="missing"):
        read_states(tmp_path / "none.txt", labels)


def test_driver_weights_from_the_top():
    text = "xdrv3 vdd vss q3 qb3 mute sleep sp3 sn3 ventap_driver units=1\n" \
           "xdrv11 vdd vss q11 qb11 mute sleep sp11 sn11 ventap_driver units=21\n"
    assert driver_weights(text) == {3: 1, 11: 21}
    with pytest.raises(ValueError):
        driver_weights("* nothing\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "benches.transfer_post"], cwd=root, env=env,
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def test_transfer_post_reads_the_bench(tmp_path):
    labels = [state_label(s, TAPS) for s in states(TAPS)]
    n = codes()
    levels = -5e-3 * (n - UNITS / 2)
    levels[2] -= 5e-3 * 0.1
    write_rows(tmp_path / "transfer.txt", labels, levels=levels)
    (tmp_path / "run.log").write_text("op\n")
    code, out = run_post(tmp_path)
    assert code == 0
    assert "inl_units = 0.1000" in out


def test_transfer_post_fails_on_a_fallen_back_operating_point(tmp_path):
    labels = [state_label(s, TAPS) for s in states(TAPS)]
    write_rows(tmp_path / "transfer.txt", labels)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    code, out = run_post(tmp_path)
    assert code != 0 and "inl_units" not in out
