import numpy as np
import pytest

from ventap.density import STREAMS, stream_statistics
from tests.post_script import run_post as run_post_script

PERIOD = 3.90625e-9
CLOCKS = 64
RESISTANCE = 1560.0
FULL_SCALE = 300e-6


def write_runs(folder, gain_slope, offset_slope, settling=2e-6, played=None, line_slope=-0.2e-3):
    times = np.linspace(0, (CLOCKS + 0.5) * PERIOD, 40001)
    for name, bits in STREAMS.items():
        mean, density = stream_statistics(bits)
        level = FULL_SCALE * (2 * mean - 1) * (1 + gain_slope * density) + offset_slope * density
        ripple = 20e-6 * np.sin(2 * np.pi * times / (len(bits) * PERIOD))
        start = settling * (2 * mean - 1) * density * np.exp(-times / 80e-9)
        current = level + ripple + start
        line = 0.45 + line_slope * density * (1 - np.exp(-times / 80e-9)) + 1e-3 * np.sin(2 * np.pi * times / PERIOD)
        columns = [0.9 - current * RESISTANCE / 2, 0.9 + current * RESISTANCE / 2,
                   np.full(times.size, 1.2 - 300e-6 * RESISTANCE), np.full(times.size, 1.2), line]
        np.savetxt(folder / f"density_{name}.txt", np.column_stack([times] + columns),
                   header="time v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)", comments="")
        stream = played or bits
        ones = stream.count("1")
        (folder / f"density_{name}_stream.txt").write_text(
            f"ones {ones}\nlength {len(stream)}\nperiod {PERIOD}\nstop {times[-1]}\ninvert 0\n")


def run_post(folder):
    return run_post_script("benches.density_post", folder)


@pytest.mark.parametrize("gain_slope", [-2e-3, 4e-3])
@pytest.mark.parametrize("offset_slope", [-4e-6, 8e-6])
def test_density_post_known_answer(tmp_path, gain_slope, offset_slope):
    write_runs(tmp_path, gain_slope, offset_slope)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["density_gain_ppm"] == pytest.approx(1e6 * gain_slope, abs=2)
    assert figures["density_offset_ua"] == pytest.approx(1e6 * offset_slope, abs=2e-3)
    assert figures["line_time_constant_ns"] == pytest.approx(80, abs=0.5)
    assert figures["line_density_uv"] == pytest.approx(-200, abs=1)
    assert figures["density_gain_spread_ppm"] < 1


def test_density_post_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path, 2e-3, 4e-6)
    (tmp_path / "density_sparse_zero.txt").unlink()
    code, _ = run_post(tmp_path)
    assert code != 0


def test_density_post_fails_on_a_wrong_stream(tmp_path):
    write_runs(tmp_path, 2e-3, 4e-6, played="1100")
    code, _ = run_post(tmp_path)
    assert code != 0


def test_density_post_fails_on_a_garbled_table(tmp_path):
    write_runs(tmp_path, 2e-3, 4e-6)
    path = tmp_path / "density_dense.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run_post(tmp_path)
    assert code != 0


def test_density_post_reads_the_complement(tmp_path):
    write_runs(tmp_path, 2e-3, 4e-6)
    for name, bits in STREAMS.items():
        # complement of each stream: level mirrored, offset kept
        path = tmp_path / f"density_{name}.txt"
        table = np.loadtxt(path, skiprows=1)
        table[:, 1], table[:, 2] = table[:, 2].copy(), table[:, 1].copy()
        mean, density = stream_statistics(bits)
        shift = 2 * 4e-6 * density * RESISTANCE / 2
        table[:, 1] -= shift
        table[:, 2] += shift
        np.savetxt(path, table, header="time v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)", comments="")
        stream = tmp_path / f"density_{name}_stream.txt"
        stream.write_text(stream.read_text().replace("invert 0", "invert 1"))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["density_gain_ppm"] == pytest.approx(2000, abs=2)
    assert figures["density_offset_ua"] == pytest.approx(4.0, abs=2e-3)
