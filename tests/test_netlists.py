import re
import subprocess
import sys
from pathlib import Path

from ventap.coefficients import design_weights

ROOT = Path(__file__).resolve().parents[1]


def test_driver_units_follow_the_weights():
    top = (ROOT / "cells" / "ventap.spice").read_text()
    units = {int(tap): int(count) for tap, count in
             re.findall(r"^xdrv(\d+) .* ventap_driver units=(\d+)$", top, re.MULTILINE)}
    weights = design_weights()
    assert units == {tap: int(w) for tap, w in enumerate(weights) if w}


def test_committed_array_equals_its_generator():
    generated = subprocess.run([sys.executable, "-m", "ventap.array_netlist"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "cells" / "ventap_array.spice").read_text()


def test_array_units_per_tap():
    array = (ROOT / "cells" / "ventap_array.spice").read_text()
    counts = [len(re.findall(rf"^xtap{tap}_unit\d+ ", array, re.MULTILINE)) for tap in range(24)]
    assert counts == [int(w) for w in design_weights()]
