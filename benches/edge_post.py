"""Rise-fall asymmetry and neighbour-pattern spread of the taps from the edge bench."""

import os
from pathlib import Path

from ventap.benchdata import read_table, value_at
from ventap.edge import PATTERNS, charge_asymmetry, code, pattern_spread, switch_delays, tap_asymmetries
from ventap.skew import clock_edges
from ventap.transfer import driver_weights

# edges 0 and 1 follow the static start; from edge 2 each run holds one
# period of its stream (two of against), and the last edge closes it
WINDOWS = {"still": (2, 6), "against": (2, 4), "level": (2, 6)}
TEST_CURRENT = 300e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
weights = driver_weights(Path("cells/ventap.spice").read_text())
taps = sorted(weights)
gates = [f"v(xdut.xdac.{side}{tap})" for tap in taps for side in ("sp", "sn")]

runs = {}
for name in PATTERNS:
    times, columns = read_table(folder / f"edge_{name}.txt", ["v(clk)", "v(rl_p)", "v(rl_n)", "v(outp)", "v(outn)"] + gates)
    edges = clock_edges(times, columns["v(clk)"], vdd / 2)
    first, last = WINDOWS[name]
    if edges.size != last + 1:
        raise SystemExit(f"{edges.size} clock edges in the {name} run, {last + 1} expected")
    # differential load resistance, the header's drop cancelling; outp falls
    # as units move to it
    resistance = (value_at(times, columns["v(rl_n)"], 0) - value_at(times, columns["v(rl_p)"], 0)) / TEST_CURRENT
    current = -(columns["v(outp)"] - columns["v(outn)"]) / resistance
    runs[name] = times, columns, edges, current

# unit current from the static start of the level run, which holds 96 units of code
times, _, _, current = runs["level"]
unit_current = value_at(times, current, 0) / code(PATTERNS["level"], weights, -1)

# per tap on still and against, where a tap's rise and fall see the same
# neighbours; on level only the mean over the units, because there a rise
# and a fall see different neighbours
delays, worst = {}, {}
for name, pattern in PATTERNS.items():
    times, columns, edges, current = runs[name]
    first, last = WINDOWS[name]
    delays[name] = {}
    for tap in taps:
        difference = columns[f"v(xdut.xdac.sp{tap})"] - columns[f"v(xdut.xdac.sn{tap})"]
        delays[name][tap] = switch_delays(times, edges, difference, pattern, tap, first, last)
    static = value_at(times, current, 0)
    charge = charge_asymmetry(times, current, edges, first, last, static, unit_current, pattern, weights)
    print(f"charge_asymmetry_{name}_ps = {1e12 * charge:.3f}")
    if name == "level":
        worst[name] = charge
        continue
    per_tap, _ = tap_asymmetries(delays[name], weights, charge)
    tap = max(per_tap, key=lambda tap: abs(per_tap[tap]))
    worst[name] = per_tap[tap]
    print(f"asymmetry_{name}_ps = {1e12 * per_tap[tap]:.3f}")
    print(f"asymmetry_{name}_tap = {tap}")

print(f"asymmetry_ps = {1e12 * max(abs(value) for value in worst.values()):.3f}")
print(f"pattern_spread_ps = {1e12 * pattern_spread(delays['still'], delays['against']):.3f}")
print(f"unit_current_ua = {1e6 * unit_current:.4f}")
