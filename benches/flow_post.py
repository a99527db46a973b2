"""Routing violations and worst slacks of the routed sequencer, from the flow bench's reports."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA reports 1e30 where no path is timed
LARGEST_SLACK_NS = 1e3


def drc_violations(text):
    """Violations in a detailed router's DRC report."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith(("\tsrcs:", "\tcomment:")):
            continue
        elif line.startswith("\tbbox = "):
            boxes += 1
        else:
            raise ValueError(f"unexpected line in the DRC report: {line!r}")
    if boxes != count:
        raise ValueError(f"{count} violations but {boxes} boxes in the DRC report")
    return count


def single_value(text, name):
    """The one number printed as 'name value' in a log."""
    values = re.findall(rf"^{name} (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} is printed {len(values)} times, not once")
    return float(values[0])


def slacks(text):
    """Worst setup and hold slack of one corner's timing log, ns."""
    figures = {}
    for name in SLACKS:
        value = single_value(text, name)
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ValueError(f"{name} is {value}, so no path was timed")
        figures[name] = value
    return figures


def flow_figures(folder):
    folder = Path(folder)
    drc = drc_violations((folder / "drc.rpt").read_text())
    antennas = single_value((folder / "route_checks.log").read_text(), "antenna_nets")
    if antennas < 0 or antennas != int(antennas):
        raise ValueError(f"antenna count {antennas}")
    logs = {corner: (folder / f"timing_{corner}.log").read_text() for corner in CORNERS}
    # slew, capacitance and fanout violators at either corner
    electrical = 0
    for corner in CORNERS:
        count = single_value(logs[corner], "electrical_violations")
        if count < 0 or count != int(count):
            raise ValueError(f"electrical violation count {count} at the {corner} corner")
        electrical += int(count)
    figures = {"drc_violations": drc, "antenna_violations": int(antennas),
               "electrical_violations": electrical, "violations": drc + int(antennas) + electrical}
    corners = {corner: slacks(logs[corner]) for corner in CORNERS}
    for name in SLACKS:
        for corner in CORNERS:
            figures[name.replace("_ns", f"_{corner}_ns")] = corners[corner][name]
        figures[name] = min(corners[corner][name] for corner in CORNERS)
    return figures


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.flow_post FOLDER")
    try:
        figures = flow_figures(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
