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


def test_leak_bench_drivers_follow_the_top_cell():
    pattern = r"^xdrv(\d+) .* ventap_driver units=(\d+)$"
    top = (ROOT / "cells" / "ventap.spice").read_text()
    bench = (ROOT / "benches" / "leak.sp").read_text()
    assert re.findall(pattern, bench, re.MULTILINE) == re.findall(pattern, top, re.MULTILINE)


def test_committed_array_equals_its_generator():
    generated = subprocess.run([sys.executable, "-m", "ventap.array_netlist"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "cells" / "ventap_array.spice").read_text()


def test_array_units_per_tap():
    array = (ROOT / "cells" / "ventap_array.spice").read_text()
    counts = [len(re.findall(rf"^xtap{tap}_unit\d+ ", array, re.MULTILINE)) for tap in range(24)]
    assert counts == [int(w) for w in design_weights()]


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subcircuit_ports(text):
    ports = {}
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = len([word for word in words[2:] if "=" not in word])
    return ports


def instance_mismatches(deck, ports):
    found = []
    for line in joined_lines(deck):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        name = nodes[-1] if nodes else None
        if name in ports and len(nodes) - 1 != ports[name]:
            found.append((words[0], name, len(nodes) - 1, ports[name]))
    return found


def test_instance_check_catches_a_missing_port():
    ports = subcircuit_ports(".subckt core vdd vss a b\n+ c\n.ends\n")
    assert ports == {"core": 5}
    assert instance_mismatches("x1 vdd 0 a b c core\n", ports) == []
    assert instance_mismatches("x1 vdd 0 a\n+ c core\n", ports) == [("x1", "core", 4, 5)]
    assert instance_mismatches("x1 vdd 0 a b c d core\n", ports) == [("x1", "core", 6, 5)]


def test_bench_instances_match_the_top_cells():
    cells = [ROOT / "cells" / "ventap.spice", ROOT / "cells" / "ventap_load.spice"]
    ports = subcircuit_ports("".join(cell.read_text() for cell in cells))
    assert {"ventap", "ventap_core", "ventap_dac", "ventap_load"} <= set(ports)
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks
    for deck in decks:
        assert instance_mismatches(deck.read_text(), ports) == [], deck.name
