"""Fails the power-down run on an operating-point fallback or a latch away from a rail."""

import os
import sys
from pathlib import Path

from ventap.benchdata import latch_faults, read_point, require_true_op

folder = Path(os.environ["SIGNOFF_DIR"])
require_true_op(folder)

names = Path("build/stim/pd_latches.txt").read_text().split()
point = read_point(folder / "latches.txt", ["vdd"] + names)
faults = latch_faults({name: point[name] for name in names}, point["vdd"])
for name, level in faults:
    print(f"latch {name} sits at {level:.3f} V, away from both rails", file=sys.stderr)
print(f"latches_off_rail = {len(faults)}")
if faults:
    sys.exit(1)
