"""Wake-up time from the wake bench: the period-averaged differential output
within 0.5% of its final value, measured from release."""

import os
from pathlib import Path

from ventap.benchdata import (drift_before, moving_average, read_table, read_values, release_kick,
                              settling_time)
from ventap.stimulus import PERIOD_S

BAND = 0.005
LINE_BAND = 0.5e-3
AFTER = 200e-9
LEAD_WINDOW = 200e-9
# the kick replica has taken the units' channel charge back about 12 ns after
# the drivers' release, so the line 20 ns after it is the kick's residue
KICK_WINDOW = 50e-9
RESIDUE_AT = 20e-9
BEFORE = 1e-9

folder = Path(os.environ["SIGNOFF_DIR"])
times, columns = read_table(folder / "wake.txt", ["out", "line"])
release, drivers, unmute, ready, clock_start = read_values(
    folder / "wake_final.txt", ["release", "drivers", "unmute", "ready", "clock_start"])

# the unclocked lead-in must leave the line settled at its power-down level;
# the clock's first edges before release then move it by about 0.2 mV
lead_drift = drift_before(times, columns["line"], clock_start, LEAD_WINDOW)
print(f"lead_in_drift_uv = {1e6 * lead_drift:.2f}")
if abs(lead_drift) > LINE_BAND / 10:
    raise SystemExit(f"gate line moved {1e6 * lead_drift:.1f} uV in the {1e9 * LEAD_WINDOW:.0f} ns "
                     "before the clock started, so the lead-in has not settled it")

kick, residue = release_kick(times, columns["line"], drivers, KICK_WINDOW, RESIDUE_AT, BEFORE)
print(f"kick_mv = {1e3 * kick:.3f}")
print(f"kick_residue_mv = {1e3 * residue:.3f}")

averaged_times, averaged = moving_average(times, columns["out"], PERIOD_S)
final = averaged[-1]
wake = settling_time(averaged_times, averaged, final, BAND * abs(final), release, AFTER)
line = settling_time(times, columns["line"], columns["line"][-1], LINE_BAND, release, 0)

print(f"time_us = {1e6 * wake:.4f}")
print(f"line_settled_us = {1e6 * line:.4f}")
print(f"unmute_us = {1e6 * (unmute - release):.4f}")
print(f"ready_us = {1e6 * (ready - release):.4f}")
# ready comes after the output's last entry into the band when this is positive
print(f"ready_margin_ns = {1e9 * (ready - release - wake):.2f}")
print(f"final_mv = {1e3 * final:.3f}")
