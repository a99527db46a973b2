"""Stopband of the whole circuit from the impulse bench's response."""

import os
from pathlib import Path

import numpy as np

from ventap.benchdata import periodic_difference, read_table
from ventap.spectra import impulse_stopband_db
from ventap.stimulus import PERIOD_S

# the 0 is sampled at 4.5 periods; the run covers 28 periods after it, which
# hold the whole response, and the rest of the 48-period record is zero
SAMPLED_AT = 4.5 * PERIOD_S
SIMULATED = 28
RECORD = 48
STEP = PERIOD_S / 64

times, columns = read_table(Path(os.environ["SIGNOFF_DIR"]) / "impulse.txt", ["out"])
response = periodic_difference(times, columns["out"], SAMPLED_AT, PERIOD_S, SIMULATED, STEP)
response = np.concatenate([response, np.zeros((RECORD - SIMULATED) * 64)])
print(f"stopband_db = {impulse_stopband_db(response, STEP):.3f}")
print(f"tail_mv = {1e3 * np.abs(response[(SIMULATED - 2) * 64:SIMULATED * 64]).max():.4f}")
