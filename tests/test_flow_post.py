import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.flow_post import drc_violations, flow_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    for case in CASES.iterdir():
        shutil.copy(case, tmp_path)
    return tmp_path


def test_flow_figures_known_answer(run):
    figures = flow_figures(run)
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["electrical_violations"] == 1
    assert figures["violations"] == 6
    assert figures["setup_slack_ns"] == pytest.approx(0.67572, abs=1e-5)
    assert figures["hold_slack_ns"] == pytest.approx(0.12864, abs=1e-5)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.04648, abs=1e-5)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.37437, abs=1e-5)


def test_flow_figures_worst_of_either_corner(run):
    slow = (run / "timing_slow.log").read_text()
    (run / "timing_slow.log").write_text((run / "timing_fast.log").read_text())
    (run / "timing_fast.log").write_text(slow)
    figures = flow_figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(0.67572, abs=1e-5)
    assert figures["hold_slack_ns"] == pytest.approx(0.12864, abs=1e-5)
    assert figures["setup_slack_slow_ns"] == pytest.approx(2.04648, abs=1e-5)


def test_negative_slack_is_kept(run):
    text = (run / "timing_fast.log").read_text()
    (run / "timing_fast.log").write_text(text.replace("hold_slack_ns 0.1286", "hold_slack_ns -0.1286"))
    assert flow_figures(run)["hold_slack_ns"] == pytest.approx(-0.12864, abs=1e-5)


def test_clean_layout_counts_zero(run):
    (run / "drc.rpt").write_text("")
    text = (run / "route_checks.log").read_text()
    (run / "route_checks.log").write_text(text.replace("antenna_nets 2", "antenna_nets 0"))
    text = (run / "timing_fast.log").read_text()
    (run / "timing_fast.log").write_text(text.replace("electrical_violations 1", "electrical_violations 0"))
    assert flow_figures(run)["violations"] == 0


@pytest.mark.parametrize("name", ["drc.rpt", "route_checks.log", "timing_slow.log", "timing_fast.log"])
def test_missing_report_fails(run, name):
    (run / name).unlink()
    with pytest.raises(OSError):
        flow_figures(run)


@pytest.mark.parametrize("name, old, new", [
    ("timing_slow.log", "hold_slack_ns 0.3743711002721268", "hold_slack_ns 1e+30"),
    ("timing_fast.log", "setup_slack_ns 2.046478378017406", "setup_slack_ns nan"),
    ("timing_fast.log", "setup_slack_ns 2.046478378017406", "setup_slack_ns 2.0\nsetup_slack_ns 1.0"),
    ("timing_slow.log", "setup_slack_ns 0.6757206097034161", "setup slack 0.6757"),
    ("timing_slow.log", "hold_slack_ns 0.3743711002721268", "hold_slack_ns 0.37ns"),
    ("route_checks.log", "antenna_nets 2", "antenna_nets"),
    ("route_checks.log", "antenna_nets 2", "antenna_nets -1"),
    ("timing_slow.log", "electrical_violations 0", "electrical_violations"),
    ("timing_fast.log", "electrical_violations 1", "electrical_violations 1.5"),
    ("drc.rpt", "\tbbox = (44.9750", "\tbox = (44.9750"),
    ("drc.rpt", "violation type: Short\n\tsrcs: net:_089_", "\tsrcs: net:_089_"),
])
def test_garbled_report_fails(run, name, old, new):
    text = (run / name).read_text()
    assert old in text
    (run / name).write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        flow_figures(run)


def test_drc_report_counts_each_violation():
    text = (CASES / "drc.rpt").read_text()
    assert drc_violations(text) == 3
    assert drc_violations(text + text) == 6


def test_script_exits_nonzero_on_a_missing_report(run):
    (run / "timing_fast.log").unlink()
    result = subprocess.run([sys.executable, "-m", "benches.flow_post", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_prints_figures(run):
    result = subprocess.run([sys.executable, "-m", "benches.flow_post", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "violations = 6" in result.stdout.splitlines()
    assert "setup_slack_ns = 0.6757" in result.stdout.splitlines()
