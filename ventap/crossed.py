"""Table of the crossed corners from what `signoff sim` printed for each run.

    python3 -m ventap.crossed corners/crossed.toml build/crossed doc/crossed_corners.rst

Each run's printed output is read from RUNS/BENCH/CORNER.out, its CPU time
from RUNS/BENCH/CORNER.time and the revision from RUNS/revision."""

import math
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ["impulse", "kick", "pd", "skew"]

# figures of the table, in order, with the budgets of the architecture's
# budgets table and operation section; limits come from the locked rows
FIGURES = [
    ("impulse", "stopband_db", "dB", {"min": 42}),
    ("impulse", "fullscale_ua", "uA", {}),
    ("impulse", "cs_step_mv", "mV", {"max": 50}),
    ("impulse", "tail_mv", "mV", {}),
    ("kick", "kick_mv", "mV", {"max": 100}),
    ("kick", "kick_residue_mv", "mV", {}),
    ("kick", "kick_mv_noboost", "mV", {}),
    ("pd", "idd_ua", "uA", {"max": 0.8}),
    ("pd", "latches_off_rail", "", {"max": 0}),
    ("skew", "skew_rms_ps", "ps", {"max": 5}),
    ("skew", "skew_rising_rms_ps", "ps", {}),
    ("skew", "skew_falling_rms_ps", "ps", {}),
]

FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
NETLIST = re.compile(r"^Not a sign-off\. (\w+) of ")
ARRAY_SUBCIRCUIT = re.compile(r"^\.subckt ventap_array\b", re.MULTILINE | re.IGNORECASE)


def read_printed(text, bench, corner, failed=False):
    """Figures, netlist kind and failure message of one `signoff sim` run.
    A run that printed no figure line gives no figures. A figure line that
    cannot be read is an error, unless the run failed: then signoff prints
    the failure in its place, and that is returned as the message."""
    figures = {}
    netlist = None
    message = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if figures or message:
                raise ValueError(f"two figure lines for {bench} at {corner}")
            try:
                figures = _read_pairs(match.group(3), bench, corner)
            except ValueError:
                if not failed:
                    raise
                message = match.group(3).split("; see ")[0].strip()
        netlist_match = NETLIST.match(line)
        if netlist_match:
            netlist = netlist_match.group(1).lower()
    return figures, netlist, message


def array_netlist(cells_text):
    """Whether the netlist that a run simulated holds the array as extracted
    or as its schematic; None when it holds no array or was not written."""
    if cells_text is None or not ARRAY_SUBCIRCUIT.search(cells_text):
        return None
    if re.search(r"^\* ventap_array, extracted\b", cells_text, re.MULTILINE):
        return "extracted array"
    return "schematic array"


def finite_number(text, what):
    """text as a finite float, or a ValueError that names what it is."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{text!r} of {what} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def _read_pairs(text, bench, corner):
    figures = {}
    for item in text.split(", "):
        pair = PAIR.match(item.strip())
        if not pair:
            raise ValueError(f"cannot read {item!r} in the figures of {bench} at {corner}")
        figures[pair.group(1)] = finite_number(pair.group(2), f"{pair.group(1)} of {bench} at {corner}")
    return figures


def read_time(text):
    """CPU seconds (user plus system) from the last line that GNU time
    wrote with -f "%U %S %e", and whether the command failed, which GNU
    time reports on a line above it."""
    lines = text.strip().splitlines()
    parts = lines[-1].split() if lines else []
    if len(parts) != 3:
        raise ValueError(f"cannot read the time line {text!r}")
    try:
        user, system, _ = (float(part) for part in parts)
    except ValueError:
        raise ValueError(f"the time line {text!r} holds a value that is not a number") from None
    failed = any(line.startswith("Command exited with non-zero status") or
                 line.startswith("Command terminated by signal") for line in lines[:-1])
    return user + system, failed


def read_revision(path):
    """Revision that the runs were made from, as make crossed recorded it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make crossed")
    text = " ".join(path.read_text().split())
    if not re.match(r"^[0-9a-f]{7,40}( with uncommitted changes)?$", text):
        raise ValueError(f"cannot read the revision {text!r} in {path}")
    return text


def spec_limits(limits_text):
    """min and max of each figure of the specification's rows, stretch rows
    left out."""
    data = tomllib.loads(limits_text)
    limits = {}
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        bounds = limits.setdefault(row["figure"], {})
        for key in ("min", "max"):
            if key in row:
                bounds[key] = row[key]
    return limits


def crossings(config_text, locked_text):
    """Corners of the crossed configuration that are not locked, by name."""
    locked = {corner["name"] for corner in tomllib.loads(locked_text).get("corner", [])}
    own = tomllib.loads(config_text).get("corner", [])
    found = [corner for corner in own if corner["name"] not in locked]
    if not found:
        raise ValueError("the crossed configuration adds no corner")
    return found


def meets(value, bounds):
    if value is None:
        return False
    if "min" in bounds and value < bounds["min"]:
        return False
    if "max" in bounds and value > bounds["max"]:
        return False
    return True


def verdict(value, limit, budget):
    """pass, miss (a limit, or a missing figure), over budget, or printed
    (a figure with neither)."""
    if value is None:
        return "miss"
    if limit and not meets(value, limit):
        return "miss"
    if budget and not meets(value, budget):
        return "over budget"
    return "pass" if limit or budget else "printed"


def bounds_text(bounds, unit):
    low, high = bounds.get("min"), bounds.get("max")
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"{low:g}{suffix} min"
    if high is not None:
        return f"{high:g}{suffix} max"
    return ""


def collect(runs, corners):
    """Figures, netlist kinds, CPU seconds and failure messages of every
    bench at every crossing. A missing output or time file is an error, because the run
    was not made."""
    runs = Path(runs)
    results = {}
    for corner in corners:
        for bench in BENCHES:
            out = runs / bench / f"{corner}.out"
            time = runs / bench / f"{corner}.time"
            for path in (out, time):
                if not path.is_file():
                    raise ValueError(f"{path} is missing; run make crossed")
            seconds, failed = read_time(time.read_text())
            figures, netlist, message = read_printed(out.read_text(), bench, corner, failed)
            if failed and message is None:
                message = "the run failed and printed no reason"
            cells = runs / bench / corner / "spec" / bench / corner / "cells.spice"
            array = array_netlist(cells.read_text() if cells.is_file() else None)
            if netlist and array:
                netlist = f"{netlist}, {array}"
            results[bench, corner] = (figures, netlist, seconds, message)
    return results


def render(corners, results, limits, command, revision):
    names = [corner["name"] for corner in corners]
    lines = [f".. generated by {command}, do not edit", "",
             "Crossed corners", "===============", ""]
    lines += [
        "Every block's shortest bench is run once at each corner that the supply and",
        "temperature ranges allow beyond the three locked ones. These runs are not part",
        f"of the sign-off. The figures below are from revision {revision}.", "",
        ".. list-table:: Crossings", "   :header-rows: 1", "",
        "   * - Crossing", "     - Process", "     - Supply", "     - Temperature",
        "     - Resistors, capacitors, bipolars",
    ]
    for corner in corners:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}",
                  f"     - {corner['vdd']:g} V", f"     - {corner['temp']:g} C",
                  f"     - {passives}"]

    lines += ["", "A limit is that of the specification's row for the figure, a budget is the",
              "architecture's. The power-down row is set at ff_hot alone, and every crossing",
              "is held to its limit here all the same. A figure that a run did not print",
              "counts as a miss. The kick bench's kick_mv is the gate line's excursion at",
              "the drivers' release with boost, kick_residue_mv the line 20 ns after the",
              "release, and kick_mv_noboost the excursion of its second copy, whose boost",
              "is held low.", "",
              ".. list-table:: Figures", "   :header-rows: 1", "",
              "   * - Figure", "     - Limit", "     - Budget"]
    lines += [f"     - {name}" for name in names]
    misses = []
    for bench, figure, unit, budget in FIGURES:
        limit = limits.get(f"{bench}.{figure}", {})
        lines += [f"   * - {bench}.{figure}", f"     - {bounds_text(limit, unit)}",
                  f"     - {bounds_text(budget, unit)}"]
        for name in names:
            value = results[bench, name][0].get(figure)
            judged = verdict(value, limit, budget)
            if judged in ("miss", "over budget"):
                misses.append((bench, figure, name, value, judged))
            shown = "none" if value is None else f"{value:g} {unit}".rstrip()
            lines.append(f"     - {shown}, {judged}")

    lines += ["", "Each run is ``signoff sim corners/crossed.toml BENCH --corner CROSSING``,",
              "one bench at one crossing on one core. The netlist column gives what signoff",
              "printed for the blocks and, for the array, what the run's own netlist holds.", "",
              ".. list-table:: Runs, CPU seconds and netlist", "   :header-rows: 1", "",
              "   * - Bench"]
    lines += [f"     - {name}" for name in names]
    for bench in BENCHES:
        lines.append(f"   * - {bench}")
        for name in names:
            _, netlist, seconds, message = results[bench, name]
            state = ", failed" if message else ""
            lines.append(f"     - {seconds:.0f} s, {netlist or 'no netlist printed'}{state}")
    failures = [(bench, name, results[bench, name][3]) for bench in BENCHES for name in names
                if results[bench, name][3]]
    if failures:
        lines += ["", "These runs failed, and signoff printed:", ""]
        lines += [f"- {bench} at {name}: {message}" for bench, name, message in failures]
    return "\n".join(lines) + "\n", misses


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m ventap.crossed CONFIG RUNS OUTPUT")
    config, runs, output = argv[1:]
    root = Path(__file__).resolve().parents[1]
    locked = (root / "signoff" / "ventap.limits.toml").read_text()
    corners = crossings(Path(config).read_text(), locked)
    results = collect(runs, [corner["name"] for corner in corners])
    revision = read_revision(Path(runs) / "revision")
    text, misses = render(corners, results, spec_limits(locked), "make crossed", revision)
    Path(output).write_text(text)
    for bench, figure, name, value, judged in misses:
        print(f"{bench}.{figure} at {name}: {value if value is not None else 'none'}, {judged}")


if __name__ == "__main__":
    main(sys.argv)
