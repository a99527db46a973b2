"""Gate-line offset and settling at a release after a long packet, from the release bench."""

import os
from pathlib import Path

from ventap.benchdata import read_table, read_values, require_reached
from ventap.release import release_figures

COLUMNS = ["v(xdac.vb)", "v(xdac.xbias.held)"]

folder = Path(os.environ["SIGNOFF_DIR"])
release, boost_end, sleep, rewake, stop = read_values(
    folder / "release_times.txt", ["release", "boost_end", "sleep", "rewake", "stop"])
runs = []
for name, end in (("packet", sleep), ("rewake", stop)):
    times, columns = read_table(folder / f"release_{name}.txt", COLUMNS)
    require_reached(times[-1], end)
    runs.append((times, columns[COLUMNS[0]], columns[COLUMNS[1]]))

for figure, value in release_figures(*runs, release, boost_end, rewake).items():
    print(f"{figure} = {value:.4f}")
