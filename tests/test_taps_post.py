import numpy as np
import pytest

from ventap.spectra import taps_stopband_db
from tests.post_script import run_post as run_post_script

WEIGHTS = np.array([0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0])
UNIT_V = 2.5e-3
ZEROS_V = 0.488


def write_levels(folder, levels, reached=1e-4, stop=1e-4, skip=()):
    names = ["zeros"] + [f"tap{tap}" for tap in range(len(levels) - 1)]
    lines = [f"{name} {level:.6g}" for name, level in zip(names, levels) if name not in skip]
    if "reached" not in skip:
        lines.append(f"reached {reached:g}")
    lines.append(f"stop {stop:g}")
    (folder / "taps.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    return run_post_script("benches.taps_post", folder)


def test_taps_post_known_answer(tmp_path):
    write_levels(tmp_path, ZEROS_V - UNIT_V * np.concatenate([[0], WEIGHTS]))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["largest_tap_mv"] == pytest.approx(52.5, abs=1e-3)
    assert figures["stopband_db"] == pytest.approx(taps_stopband_db(WEIGHTS), abs=2e-3)


def test_taps_post_levels_rising_give_no_positive_tap(tmp_path):
    write_levels(tmp_path, ZEROS_V + UNIT_V * np.concatenate([[0], WEIGHTS]))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["largest_tap_mv"] <= 0


def test_taps_post_fails_on_an_aborted_transient(tmp_path):
    write_levels(tmp_path, ZEROS_V - UNIT_V * np.concatenate([[0], WEIGHTS]), reached=2.0003e-5)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("skip", [("reached",), ("tap7",), ("zeros",)])
def test_taps_post_fails_on_a_missing_line(tmp_path, skip):
    write_levels(tmp_path, ZEROS_V - UNIT_V * np.concatenate([[0], WEIGHTS]), skip=skip)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert not figures


def test_taps_post_fails_on_a_garbled_level(tmp_path):
    write_levels(tmp_path, ZEROS_V - UNIT_V * np.concatenate([[0], WEIGHTS]))
    path = tmp_path / "taps.txt"
    path.write_text(path.read_text().replace("tap5 ", "tap5 0.47x"))
    code, figures = run_post(tmp_path)
    assert code != 0
    assert not figures
