"""Spectrum of the whole circuit's differential output from a stream run.

Usage: python3 -m benches.plot_stream RUN_FOLDER PNG"""

import sys
from pathlib import Path

from ventap import FS_HZ
from ventap.benchdata import read_table, uniform
from ventap.spectra import plot_spectrum
from ventap.stimulus import PERIOD_S

OVERSAMPLING = 16

if len(sys.argv) != 3:
    sys.exit(__doc__)
times, columns = read_table(Path(sys.argv[1]) / "stream.txt", ["out"])
start = 30 * PERIOD_S
stop = start + PERIOD_S * int((times[-1] - start) / PERIOD_S)
_, out = uniform(times, columns["out"], start, stop, PERIOD_S / OVERSAMPLING)
plot_spectrum(sys.argv[2], out[:-1], fs=OVERSAMPLING * FS_HZ,
              title="whole circuit at tt, extracted array, differential output")
print(f"wrote {sys.argv[2]}")
