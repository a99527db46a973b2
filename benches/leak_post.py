"""Array leakage in power-down and the all-ones state, from the leak bench's operating point."""

import os
import sys
from pathlib import Path

from ventap.benchdata import fell_back_to_transient_op, read_point
from ventap.leakage import COLUMNS, leak_figures

folder = Path(os.environ["SIGNOFF_DIR"])
log = folder / "run.log"
if not log.is_file():
    sys.exit(f"{log} is missing")
if fell_back_to_transient_op(log.read_text()):
    sys.exit("the operating point fell back to a transient one, so the state is not defined")

point = read_point(folder / "leak.txt", list(COLUMNS.values()))
for name, value in leak_figures(point).items():
    print(f"{name} = {value:.4f}")
