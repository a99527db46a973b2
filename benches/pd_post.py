"""Fails the power-down run on an operating-point fallback or a latch away from a rail."""

import os
import sys
from pathlib import Path

from ventap.benchdata import latch_faults, read_point, require_true_op

folder = Path(os.environ["SIGNOFF_DIR"])
require_true_op(folder)

header = (folder / "latches.txt").read_text().split("\n", 1)[0].split()
names = [name for name in header[1:] if name.startswith("v(x")]
point = read_point(folder / "latches.txt", ["v(vdd)"] + names)
faults = latch_faults({name: point[name] for name in names}, point["v(vdd)"])
for name, level in faults:
    print(f"latch {name} sits at {level:.3f} V, away from both rails", file=sys.stderr)
print(f"latches_off_rail = {len(faults)}")
if faults:
    sys.exit(1)
