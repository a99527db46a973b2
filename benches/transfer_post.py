"""Static INL of the differential output from the transfer bench's operating points."""

import os
from pathlib import Path

from ventap.benchdata import require_true_op
from ventap.transfer import driver_weights, inl_figures, ones, read_states, state_label, states

folder = Path(os.environ["SIGNOFF_DIR"])
require_true_op(folder)

weights = driver_weights(Path("cells/ventap.spice").read_text())
taps = sorted(weights)
tap_sets = states(taps)
levels = read_states(folder / "transfer.txt", [state_label(s, taps) for s in tap_sets])

# outp - outn falls as units move to outp
figures = inl_figures([ones(s, weights) for s in tap_sets], -levels)
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
