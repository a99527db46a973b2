import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ventap.spectra import taps_stopband_db

ROOT = Path(__file__).resolve().parents[1]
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
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "benches.taps_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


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
