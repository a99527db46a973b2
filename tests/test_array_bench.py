import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    deck = (ROOT / "benches" / "array.sp").read_text()
    return deck[deck.index(".control"):deck.index(".endc") + len(".endc")]


def run(tmp_path, circuit):
    deck = tmp_path / "deck.sp"
    deck.write_text("array bench on known capacitors\n" + circuit + "\n" + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def circuit(outp_f, outn_f, coupling_f=0.0):
    lines = [
        "voutp outp 0 dc 0.95 ac 1",
        "voutn outn 0 dc 0.95 ac 0",
        "vvb vb 0 0.45",
        f"cp outp 0 {outp_f}",
        f"cn outn 0 {outn_f}",
    ]
    if coupling_f:
        lines.append(f"cc outp outn {coupling_f}")
    return "\n".join(lines)


@pytest.mark.parametrize("outp_f, outn_f", [(300e-15, 100e-15), (100e-15, 300e-15)])
def test_worst_output_in_both_orders(tmp_path, outp_f, outn_f):
    _, figures = run(tmp_path, circuit(outp_f, outn_f))
    assert figures["output_ff"] == pytest.approx(300, rel=1e-3)
    assert figures["output_imbalance_pct"] == pytest.approx(100 * 200 / 300, rel=1e-3)
    assert figures["outp_ff"] == pytest.approx(outp_f * 1e15, rel=1e-3)
    assert figures["vb_mv"] == pytest.approx(450, rel=1e-3)


def test_coupling_counts_on_both_sides(tmp_path):
    _, figures = run(tmp_path, circuit(200e-15, 200e-15, 50e-15))
    assert figures["outp_ff"] == pytest.approx(250, rel=1e-3)
    assert figures["outn_ff"] == pytest.approx(250, rel=1e-3)
    assert figures["output_imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_output_source_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, circuit(200e-15, 200e-15).replace("voutn outn 0 dc 0.95 ac 0\n", ""))
    assert "output_ff" not in figures
    assert "error" in (result.stdout + result.stderr).lower()
