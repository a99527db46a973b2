"""Tap skew at the switch gates from the skew bench."""

import os
import re
from pathlib import Path

from ventap import TAPS
from ventap.benchdata import read_table
from ventap.skew import clock_edges, skew_figures, tap_delays

# the first edge follows the static start and moves the gates 3 ps earlier
# than the edges after it, so it is left out; the last edge only closes the
# period of the one before
EDGES = 4
SKIPPED = 1

folder = Path(os.environ["SIGNOFF_DIR"])
top = Path("cells/ventap.spice").read_text()
taps = sorted(int(tap) for tap in re.findall(r"^xdrv(\d+) ", top, re.MULTILINE))
if taps != list(range(3, TAPS - 3)):
    raise SystemExit(f"the bench probes taps 3 to 20, cells/ventap.spice drives {taps}")
names = [f"v(xdut.xdac.{side}{tap})" for tap in taps for side in ("sp", "sn")]
times, columns = read_table(folder / "skew.txt", ["v(clk)"] + names)

vdd = float(os.environ["SIGNOFF_VDD"])
edges = clock_edges(times, columns["v(clk)"], vdd / 2)
if edges.size != EDGES:
    raise SystemExit(f"{edges.size} clock edges in the record, {EDGES} expected")

delays = {}
for tap in taps:
    bits = [(tap + n) % 2 for n in range(SKIPPED, EDGES - 1)]
    difference = columns[f"v(xdut.xdac.sp{tap})"] - columns[f"v(xdut.xdac.sn{tap})"]
    delays[tap] = tap_delays(times, edges[SKIPPED:], difference, bits)

for name, value in skew_figures(delays).items():
    print(f"{name} = {value:.3f}")
