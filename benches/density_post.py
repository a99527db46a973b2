"""Gain and offset against transition density from the density bench."""

import os
from pathlib import Path

import numpy as np

from ventap.benchdata import read_table, read_values, require_reached
from ventap.density import STREAMS, WINDOW_CLOCKS, density_terms, stream_output, stream_statistics

TEST_CURRENT = 300e-6
LINE_SETTLED_V = 1e-6

folder = Path(os.environ["SIGNOFF_DIR"])
outputs, earlier, keys, lines, corrections, ratios = {}, {}, {}, {}, {}, {}
for name, bits in STREAMS.items():
    ones, length, period, stop, invert = read_values(folder / f"density_{name}_stream.txt",
                                                     ["ones", "length", "period", "stop", "invert"])
    played = "1" * int(ones) + "0" * (int(length) - int(ones))
    if played != bits or invert not in (0, 1):
        raise SystemExit(f"the {name} run played {played} with invert {invert}, {bits} expected")
    # the complement's level is the other side of mid-scale
    if invert:
        bits = "".join("1" if bit == "0" else "0" for bit in bits)
    times, columns = read_table(folder / f"density_{name}.txt", ["v(outp)", "v(outn)", "v(rl_p)", "v(rl_n)", "v(xdac.vb)"])
    require_reached(times[-1], stop)
    # differential load resistance, the header's drop cancelling; outp falls
    # as units move to it
    resistance = (columns["v(rl_n)"][0] - columns["v(rl_p)"][0]) / TEST_CURRENT
    current = -(columns["v(outp)"] - columns["v(outn)"]) / resistance
    # at zero level the output does not follow the line to first order, and
    # what is left wanders by a nanoampere, which defeats an extrapolation
    level = not name.endswith("_zero")
    final, change, ratio, spread = stream_output(times, current, period, extrapolate=level)
    keys[name] = stream_statistics(bits)
    outputs[keys[name]] = final
    earlier[keys[name]] = final + (spread or 0.0)
    if level:
        lines[name] = stream_output(times, columns["v(xdac.vb)"], period, tolerance=LINE_SETTLED_V)[0]
    corrections[name] = change
    ratios[name] = ratio
    print(f"{name}_ua = {1e6 * final:.5f}")

gain, offset = density_terms(outputs)
signal = outputs[keys["dense"]] - outputs[keys["dense_zero"]]
print(f"density_gain_ppm = {1e6 * gain:.2f}")
print(f"density_offset_ua = {1e6 * offset:.5f}")
# the gate line's own share: its settled level against density at the nonzero level
print(f"line_density_uv = {1e6 * (lines['dense'] - lines['sparse']) / (keys['dense'][1] - keys['sparse'][1]):.2f}")
# the same figure from the extrapolation one window earlier, for its spread
print(f"density_gain_spread_ppm = {1e6 * abs(density_terms(earlier)[0] - gain):.2f}")
print(f"settling_ppm = {1e6 * max(abs(change) for change in corrections.values()) / abs(signal):.2f}")
if ratios["dense"] is not None:
    print(f"line_time_constant_ns = {-1e9 * WINDOW_CLOCKS * period / np.log(ratios['dense']):.1f}")
