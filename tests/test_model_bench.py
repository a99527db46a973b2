import math

import numpy as np
import pytest

from benches.model import small_signal
from ventap.extract import BOLTZMANN, KELVIN

RESISTANCE = 1560.0
POLE = 2.3e-9
LINE_TAU = 100e-9
GAIN_PER_VOLT = 8.0
ZERO_LEVEL = 0.477
BALANCED = 13.3e-9
GAIN_NOISE = 1e-7
CELSIUS = 27.0


def write(path, scale, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join([scale] + names[1:])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, sign=1):
    freqs = np.logspace(4, 10, 61)
    pole = -sign * 2 * RESISTANCE / (1 + 2j * np.pi * freqs * POLE)
    write(folder / "small_pole.txt", "frequency", {"frequency": freqs, "pole_re": pole.real, "pole_im": pole.imag})
    freqs = np.logspace(3, 9, 61)
    line = 0.02 / (1 + 2j * np.pi * freqs * LINE_TAU)
    out = GAIN_PER_VOLT * ZERO_LEVEL * line
    write(folder / "small_line.txt", "frequency", {"frequency": freqs, "line_re": line.real, "line_im": line.imag,
                                                   "out_re": out.real, "out_im": out.imag})
    freqs = np.logspace(3, 6, 31)
    write(folder / "small_noise_balanced.txt", "frequency",
          {"frequency": freqs, "onoise_spectrum": np.full(freqs.size, BALANCED)})
    loaded = math.sqrt(BALANCED ** 2 + (GAIN_NOISE * ZERO_LEVEL) ** 2)
    write(folder / "small_noise_zeros.txt", "frequency",
          {"frequency": freqs, "onoise_spectrum": np.full(freqs.size, loaded)})
    thermal = math.sqrt(4 * BOLTZMANN * (CELSIUS + KELVIN) * RESISTANCE)
    write(folder / "small_check.txt", "frequency",
          {"frequency": np.array([0.9e6, 1e6, 1.1e6]), "onoise_spectrum": np.full(3, thermal)})
    write(folder / "small_zeros.txt", "vdd", {"vdd": np.array([1.2]), "v(outp)": np.array([1.19]),
                                              "v(outn)": np.array([0.713]), "v(rl_p)": np.array([0.722]),
                                              "v(rl_n)": np.array([1.19]), "v(rcheck)": np.array([10e-6 * RESISTANCE])})


def test_small_signal_known_answer(tmp_path):
    write_runs(tmp_path)
    figures = small_signal(tmp_path, ZERO_LEVEL, CELSIUS)
    assert figures["resistance"] == pytest.approx(RESISTANCE, rel=1e-6)
    assert figures["pole_s"] == pytest.approx(POLE, rel=0.02)
    assert figures["line_tau_s"] == pytest.approx(LINE_TAU, rel=0.02)
    assert figures["gain_per_volt"] == pytest.approx(GAIN_PER_VOLT, rel=1e-6)
    assert figures["noise_a_rthz"] == pytest.approx(BALANCED / RESISTANCE, rel=1e-3)
    assert figures["gain_noise_rthz"] == pytest.approx(GAIN_NOISE, rel=1e-3)
    assert figures["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_small_signal_with_the_test_current_reversed_fails(tmp_path):
    write_runs(tmp_path, sign=-1)
    with pytest.raises(SystemExit):
        small_signal(tmp_path, ZERO_LEVEL, CELSIUS)


def test_small_signal_without_a_noise_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "small_noise_zeros.txt").unlink()
    with pytest.raises(ValueError):
        small_signal(tmp_path, ZERO_LEVEL, CELSIUS)
