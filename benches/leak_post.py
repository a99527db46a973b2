"""Array leakage in power-down and the all-ones state, from the leak bench's operating point."""

import os
from pathlib import Path

from ventap.benchdata import read_point, require_true_op
from ventap.leakage import COLUMNS, leak_figures

folder = Path(os.environ["SIGNOFF_DIR"])
require_true_op(folder)

point = read_point(folder / "leak.txt", list(COLUMNS.values()))
for name, value in leak_figures(point).items():
    print(f"{name} = {value:.4f}")
