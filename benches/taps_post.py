"""Stopband from the tap currents of the 25 static operating points."""

import os
from pathlib import Path

from ventap import TAPS
from ventap.benchdata import read_values, require_reached
from ventap.spectra import tap_differences, taps_stopband_db

names = ["zeros"] + [f"tap{tap}" for tap in range(TAPS)]
path = Path(os.environ["SIGNOFF_DIR"]) / "taps.txt"
points = read_values(path, names)
require_reached(*read_values(path, ["reached", "stop"]))

# outp - outn falls as a tap's units move to outp
currents = -tap_differences(points)
print(f"stopband_db = {taps_stopband_db(currents):.3f}")
print(f"largest_tap_mv = {1e3 * currents.max():.4f}")
