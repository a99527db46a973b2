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


def response(folder):
    """The response to the isolated 0 on a grid of STEP, over RECORD periods."""
    times, columns = read_table(Path(folder) / "impulse.txt", ["out"])
    simulated = periodic_difference(times, columns["out"], SAMPLED_AT, PERIOD_S, SIMULATED, STEP)
    return np.concatenate([simulated, np.zeros((RECORD - SIMULATED) * 64)])


if __name__ == "__main__":
    samples = response(os.environ["SIGNOFF_DIR"])
    print(f"stopband_db = {impulse_stopband_db(samples, STEP):.3f}")
    print(f"tail_mv = {1e3 * np.abs(samples[(SIMULATED - 2) * 64:SIMULATED * 64]).max():.4f}")
