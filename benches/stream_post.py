"""Error of the whole circuit against the designed filter of its stream."""

import os
from pathlib import Path

import numpy as np

from ventap.benchdata import read_table
from ventap.spectra import stream_fit
from ventap.stimulus import PERIOD_S
from ventap.transition import transition_fit

# the stream is shorter than planned, so the fs/32 low-pass is shortened to fit
LOWPASS_TAPS = 65

folder = Path(os.environ["SIGNOFF_DIR"])

bits = np.loadtxt("build/stim/stream_bits.txt", dtype=int)
times, columns = read_table(folder / "stream.txt", ["out"])

# outp - outn falls as units move to outp, so a 1 lowers it
fit = stream_fit(times, -columns["out"], bits, start=PERIOD_S / 2, lowpass_taps=LOWPASS_TAPS)
print(f"error_db = {fit.error_db:.2f}")
print(f"gain_mv_per_unit = {1e3 * fit.gain:.4f}")
print(f"delay_ns = {1e9 * fit.delay:.4f}")

# free linear taps absorb skew, mismatch and the load pole, so what the
# transition term takes is the charge that every edge costs
edges = transition_fit(times, -columns["out"], bits, start=PERIOD_S / 2)
print(f"transition_ps = {1e12 * edges.transition_s:.2f}")
print(f"linear_fit_residual_uv = {1e6 * edges.linear_rms:.1f}")
print(f"transition_fit_residual_uv = {1e6 * edges.residual_rms:.1f}")
