"""Table of the crossed corners from what `signoff sim` printed for each run.

    python3 -m ventap.crossed corners/crossed.toml build/crossed doc/crossed_corners.rst

Each run's printed output is read from RUNS/BENCH/CORNER.out, its CPU time
from RUNS/BENCH/CORNER.time, the revision from RUNS/revision and the wake
bench's wake_cycles from RUNS/wake_cycles.

    python3 -m ventap.crossed --min-wake-cycles rtl/ventap_seq.sv

prints the sequencer's MIN_WAKE_CYCLES, or fails when the RTL does not set it."""

import math
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ["impulse", "pd", "skew", "wake"]

# a wake run costs about 15 CPU minutes, so the wake bench runs only at the
# two crossings where the kick replica leaves the largest residue
ONLY_AT = {"wake": ("ss_cold_1v32", "ff_hot_1v08")}

# figures of the table, in order, with the budgets of the architecture's
# budgets table and operation section; limits come from the sign-off rows
FIGURES = [
    ("impulse", "stopband_db", "dB", {"min": 42}),
    ("impulse", "fullscale_ua", "uA", {}),
    ("impulse", "cs_step_mv", "mV", {"max": 50}),
    ("impulse", "tail_mv", "mV", {}),
    ("pd", "idd_ua", "uA", {"max": 0.8}),
    ("pd", "latches_off_rail", "", {"max": 0}),
    ("skew", "skew_rms_ps", "ps", {"max": 5}),
    ("skew", "skew_rising_rms_ps", "ps", {}),
    ("skew", "skew_falling_rms_ps", "ps", {}),
    ("wake", "kick_mv", "mV", {"max": 100}),
    ("wake", "kick_residue_mv", "mV", {}),
    ("wake", "ready_margin_ns", "ns", {}),
    ("wake", "line_settled_us", "us", {}),
    ("wake", "time_us", "us", {}),
]

FIGURE_LINE = re.compile(r"^(\S+) (\S+?)(?: (\S+)=(\S+))?: (.*)$")
PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
NETLIST = re.compile(r"^Not a sign-off\. (\w+) of ")
ARRAY_SUBCIRCUIT = re.compile(r"^\.subckt ventap_array\b", re.MULTILINE | re.IGNORECASE)


def read_printed(text, bench, corner, failed=False, at=None):
    """Figures, netlist kind and failure message of one `signoff sim` run.
    A run that printed no figure line gives no figures. A figure line that
    cannot be read is an error, unless the run failed: then signoff prints
    the failure in its place, and that is returned as the message. at is
    the (name, value) of the deck parameter that the run was asked to set,
    which signoff prints after the corner, and a figure line at another
    value or without it is an error."""
    figures = {}
    netlist = None
    message = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if figures or message:
                raise ValueError(f"two figure lines for {bench} at {corner}")
            _check_at(match.group(3), match.group(4), at, bench, corner)
            try:
                figures = _read_pairs(match.group(5), bench, corner)
            except ValueError:
                if not failed:
                    raise
                message = match.group(5).split("; see ")[0].strip()
        netlist_match = NETLIST.match(line)
        if netlist_match:
            netlist = netlist_match.group(1).lower()
    return figures, netlist, message


def _check_at(name, value, at, bench, corner):
    if at is None:
        if name is not None:
            raise ValueError(f"{bench} at {corner} ran with {name}={value}, which was not asked for")
        return
    if name != at[0]:
        raise ValueError(f"{bench} at {corner} did not run with {at[0]} set")
    if finite_number(value, f"{name} of {bench} at {corner}") != at[1]:
        raise ValueError(f"{bench} at {corner} ran at {name}={value}, not {at[1]:g}")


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


def read_wake_cycles(path):
    """wake_cycles of the wake runs and the origin of the make variable
    MIN_WAKE_CYCLES that gave it, as make crossed recorded them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make crossed")
    match = re.match(r"^(\d+) (file|command line|environment|environment override|override)$",
                     " ".join(path.read_text().split()))
    if not match:
        raise ValueError(f"cannot read wake_cycles and its origin in {path}")
    return int(match.group(1)), match.group(2)


MIN_WAKE = re.compile(r"^\s*parameter\s+(?:int\s+(?:unsigned\s+)?)?MIN_WAKE_CYCLES\s*=\s*(.*?)"
                      r"\s*[,;)]?\s*(?://.*)?$", re.MULTILINE)


def min_wake_cycles(rtl_text):
    """The sequencer's MIN_WAKE_CYCLES, which must be set once, to a
    decimal number from 1 to 255."""
    found = MIN_WAKE.findall(rtl_text)
    if not found:
        raise ValueError("the RTL sets no parameter MIN_WAKE_CYCLES")
    if len(found) > 1:
        raise ValueError(f"the RTL sets MIN_WAKE_CYCLES {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"cannot read MIN_WAKE_CYCLES = {found[0]!r} as a decimal number")
    value = int(found[0])
    if not 1 <= value <= 255:
        raise ValueError(f"MIN_WAKE_CYCLES = {value} lies outside the 8-bit wake_cycles range 1 to 255")
    return value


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


def collect(runs, corners, wake_cycles=None):
    """Figures, netlist kinds, CPU seconds and failure messages of every
    bench at every crossing where it runs. A missing output or time file is
    an error, because the run was not made. The wake runs must have been
    made at wake_cycles."""
    runs = Path(runs)
    for bench, only in ONLY_AT.items():
        absent = [name for name in only if name not in corners]
        if absent:
            raise ValueError(f"{bench} runs at {', '.join(absent)}, which the configuration lacks")
    results = {}
    for corner in corners:
        for bench in BENCHES:
            if corner not in ONLY_AT.get(bench, [corner]):
                continue
            at = None
            if bench == "wake":
                if wake_cycles is None:
                    raise ValueError("the wake runs need their wake_cycles")
                at = ("wake_cycles", wake_cycles)
            out = runs / bench / f"{corner}.out"
            time = runs / bench / f"{corner}.time"
            for path in (out, time):
                if not path.is_file():
                    raise ValueError(f"{path} is missing; run make crossed")
            seconds, failed = read_time(time.read_text())
            figures, netlist, message = read_printed(out.read_text(), bench, corner, failed, at)
            if failed and message is None:
                message = "the run failed and printed no reason"
            array = array_netlist(_cells_text(runs / bench / corner / "spec" / bench))
            if netlist and array:
                netlist = f"{netlist}, {array}"
            results[bench, corner] = (figures, netlist, seconds, message)
    return results


def _cells_text(folder):
    # a run with a deck parameter set has its folder named after it too
    # (ss_cold_1v32_wake_cycles_64.0)
    found = sorted(folder.glob("*/cells.spice"))
    if len(found) > 1:
        raise ValueError(f"{folder} holds {len(found)} runs, one was expected")
    return found[0].read_text() if found else None


def wake_text(wake_cycles, origin):
    """Where the wake runs' wake_cycles came from, for the table."""
    if origin == "file":
        return f"{wake_cycles}, the sequencer's MIN_WAKE_CYCLES in rtl/ventap_seq.sv"
    return f"{wake_cycles}, given to make as MIN_WAKE_CYCLES ({origin}) and not read from the RTL"


def render(corners, results, limits, command, revision, wake):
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

    wake_corners = " and ".join(ONLY_AT["wake"])
    lines += ["", "A limit is that of the sign-off row for the figure, from the specification or",
              "the project's own rows, and a budget is the architecture's. The power-down row",
              "is set at ff_hot alone, and every crossing is held to its limit here all the",
              "same. A figure that a run did not print counts as a miss.", "",
              f"The wake bench runs only at {wake_corners}, where the kick",
              "replica leaves the largest residue, and is marked not run at the other",
              f"crossings. It runs at wake_cycles {wake_text(*wake)}.",
              "Its kick_mv is the gate line's largest excursion in the 50 ns after the drivers'",
              "release, kick_residue_mv the line 20 ns after that release against its level just",
              "before it, and ready_margin_ns the time from the output's last entry into the 0.5% band",
              "to ready, and line_settled_us the time from release until the gate line stays",
              "within 0.5 mV of its final value.", "",
              ".. list-table:: Figures", "   :header-rows: 1", "",
              "   * - Figure", "     - Limit", "     - Budget"]
    lines += [f"     - {name}" for name in names]
    misses = []
    for bench, figure, unit, budget in FIGURES:
        limit = limits.get(f"{bench}.{figure}", {})
        lines += [f"   * - {bench}.{figure}", f"     - {bounds_text(limit, unit)}",
                  f"     - {bounds_text(budget, unit)}"]
        for name in names:
            if (bench, name) not in results:
                lines.append("     - not run")
                continue
            value = results[bench, name][0].get(figure)
            judged = verdict(value, limit, budget)
            if judged in ("miss", "over budget"):
                misses.append((bench, figure, name, value, judged))
            shown = "none" if value is None else f"{value:g} {unit}".rstrip()
            lines.append(f"     - {shown}, {judged}")

    lines += ["", "Each run is ``signoff sim corners/crossed.toml BENCH --corner CROSSING``,",
              "one bench at one crossing on one core, and the wake runs add",
              "``--at wake_cycles=N``. The netlist column gives what signoff printed for the",
              "blocks and, for the array, what the run's own netlist holds.", "",
              ".. list-table:: Runs, CPU seconds and netlist", "   :header-rows: 1", "",
              "   * - Bench"]
    lines += [f"     - {name}" for name in names]
    for bench in BENCHES:
        lines.append(f"   * - {bench}")
        for name in names:
            if (bench, name) not in results:
                lines.append("     - not run")
                continue
            _, netlist, seconds, message = results[bench, name]
            state = ", failed" if message else ""
            lines.append(f"     - {seconds:.0f} s, {netlist or 'no netlist printed'}{state}")
    failures = [(bench, name, results[bench, name][3]) for bench in BENCHES for name in names
                if (bench, name) in results and results[bench, name][3]]
    if failures:
        lines += ["", "These runs failed, and signoff printed:", ""]
        lines += [f"- {bench} at {name}: {message}" for bench, name, message in failures]
    return "\n".join(lines) + "\n", misses


def merged_limits(*texts):
    """Limits of the rows of every file, the tighter bound where two rows
    hold the same figure."""
    merged = {}
    for text in texts:
        for figure, bounds in spec_limits(text).items():
            held = merged.setdefault(figure, {})
            if "min" in bounds:
                held["min"] = max(held.get("min", bounds["min"]), bounds["min"])
            if "max" in bounds:
                held["max"] = min(held.get("max", bounds["max"]), bounds["max"])
    return merged


def main(argv):
    if len(argv) == 3 and argv[1] == "--min-wake-cycles":
        try:
            print(min_wake_cycles(Path(argv[2]).read_text()))
        except (OSError, ValueError) as error:
            sys.exit(f"{argv[2]}: {error}")
        return
    if len(argv) != 4:
        sys.exit("usage: python3 -m ventap.crossed CONFIG RUNS OUTPUT\n"
                 "       python3 -m ventap.crossed --min-wake-cycles RTL")
    config, runs, output = argv[1:]
    root = Path(__file__).resolve().parents[1]
    locked = (root / "signoff" / "ventap.limits.toml").read_text()
    own = (root / "signoff" / "ventap.toml").read_text()
    corners = crossings(Path(config).read_text(), locked)
    wake = read_wake_cycles(Path(runs) / "wake_cycles")
    results = collect(runs, [corner["name"] for corner in corners], wake[0])
    revision = read_revision(Path(runs) / "revision")
    text, misses = render(corners, results, merged_limits(locked, own), "make crossed", revision, wake)
    Path(output).write_text(text)
    for bench, figure, name, value, judged in misses:
        print(f"{bench}.{figure} at {name}: {value if value is not None else 'none'}, {judged}")


if __name__ == "__main__":
    main(sys.argv)
