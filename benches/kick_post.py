"""Gate-line kick and recovery from the kick bench, with boost (copy a) and
with boost held low (copy b)."""

import os
from pathlib import Path

from ventap.benchdata import excursion, read_table, read_values, settling_time, value_at

BAND = 0.5e-3
EDGE_WINDOW = 50e-9
BEFORE = 1e-9
# the replica has taken its charge back 12 ns after the drivers' release
RESIDUE_AT = 20e-9
# the mute edge couples a spike of under a nanosecond; the step is read after it
STEP_AT = 2e-9
SWITCH_WINDOW = 5e-9

folder = Path(os.environ["SIGNOFF_DIR"])
times, columns = read_table(folder / "kick.txt", ["v(xa.vb)", "v(xb.vb)"])
release, unmute, sleep, rewake, boost_end = read_values(
    folder / "kick_times.txt", ["release", "unmute", "sleep", "rewake", "boost_end"])


def figures(line):
    def at(time):
        return value_at(times, line, time)

    def settled_ns(start, stop, level):
        inside = times <= stop
        return 1e9 * settling_time(times[inside], line[inside], level, BAND, start, 0)

    def step_mv(start, reference):
        return 1e3 * excursion(times, line, start, start + EDGE_WINDOW, reference)

    asleep, muted, awake = at(release - BEFORE), at(unmute - BEFORE), at(sleep - BEFORE)
    return {
        "line_asleep_v": asleep,
        "kick_mv": step_mv(release, asleep),
        "kick_residue_mv": 1e3 * (at(release + RESIDUE_AT) - asleep),
        "boost_end_step_mv": 1e3 * excursion(times, line, boost_end, boost_end + SWITCH_WINDOW,
                                             at(boost_end - BEFORE)),
        "line_settled_ns": settled_ns(release, unmute - BEFORE, muted),
        "unmute_step_mv": 1e3 * (at(unmute + STEP_AT) - muted),
        "unmute_settled_ns": settled_ns(unmute, sleep - BEFORE, awake),
        "sleep_step_mv": step_mv(sleep, awake),
        "rewake_offset_mv": 1e3 * (at(rewake - BEFORE) - asleep),
        "rewake_settled_ns": settled_ns(rewake, times[-1], line[-1]),
    }


for suffix, name in (("", "v(xa.vb)"), ("_noboost", "v(xb.vb)")):
    for figure, value in figures(columns[name]).items():
        print(f"{figure}{suffix} = {value:.4f}")
