"""Curves of the datasheet from the run folders of one sign-off run.

Usage: python3 -m benches.datasheet_plots SPEC_FOLDER DOC_FOLDER

SPEC_FOLDER holds the BENCH/CORNER folders of `signoff run` or `signoff sim`."""

import sys
from pathlib import Path

import numpy as np

from benches.demo import plot_model_spectrum, response_axes
from benches.impulse_post import STEP, response
from ventap import FS_HZ, TAPS
from ventap.benchdata import moving_average, read_table, read_values
from ventap.spectra import designed_response_db, response_db, tap_differences, taps_stopband_db
from ventap.stimulus import PERIOD_S
from ventap.transfer import driver_weights, inl_figures, ones, read_states, state_label, states

CORNERS = ["tt", "ss_cold", "ff_hot"]
MISMATCH_MIN_DB = 36


def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    return plt, figure, axes


def _save(plt, figure, axes, png, title):
    axes.grid(True, linewidth=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def _run(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no {bench} run at {corner} in {spec}")
    return folder


def frequency_response(spec, png):
    plt, figure, axes = _figure()
    freqs = np.linspace(0, FS_HZ / 2, 1025)
    axes.plot(freqs / 1e6, designed_response_db(freqs), color="k", linewidth=0.8,
              label="designed weights, held")
    for corner in CORNERS:
        circuit = response_db(response(_run(spec, "impulse", corner)), STEP, freqs)
        axes.plot(freqs / 1e6, circuit, linewidth=0.8, label=f"{corner}, extracted array")
    response_axes(axes)
    _save(plt, figure, axes, png, "frequency response, impulse bench")


def wake(spec, png, corner="tt"):
    folder = _run(spec, "wake", corner)
    times, columns = read_table(folder / "wake.txt", ["out", "line"])
    release, unmute, ready = read_values(folder / "wake_final.txt", ["release", "unmute", "ready"])
    averaged_times, averaged = moving_average(times, columns["out"], PERIOD_S)
    shown = averaged_times >= release - 0.1e-6
    plt, figure, axes = _figure()
    axes.plot(1e6 * (averaged_times[shown] - release), 1e3 * averaged[shown], linewidth=0.8,
              label="outp - outn, averaged over a clock")
    for at, name, side in ((unmute, "unmute ", "right"), (ready, " ready", "left")):
        axes.axvline(1e6 * (at - release), color="0.4", linewidth=0.6, linestyle="--")
        axes.text(1e6 * (at - release), -0.5e3 * abs(averaged[-1]), name, fontsize=7, ha=side)
    line = axes.twinx()
    kept = times >= release - 0.1e-6
    line.plot(1e6 * (times[kept] - release), 1e3 * columns["line"][kept], color="C1", linewidth=0.6)
    line.set_ylabel("gate line (mV)", fontsize=8, color="C1")
    axes.set_xlabel("time after the release of pd (us)")
    axes.set_ylabel("differential output (mV)")
    axes.legend(fontsize=7, loc="lower left")
    _save(plt, figure, axes, png, f"wake-up at {corner}, all-ones input, wake_cycles 96")


def mismatch(spec, png):
    folders = sorted(path for path in Path(spec, "taps").glob("tt*") if (path / "taps.txt").is_file())
    if not folders:
        raise SystemExit(f"no taps run at tt in {spec}")
    names = ["zeros"] + [f"tap{tap}" for tap in range(TAPS)]
    stopbands = np.array([taps_stopband_db(-tap_differences(read_values(folder / "taps.txt", names)))
                          for folder in folders])
    plt, figure, axes = _figure()
    axes.hist(stopbands, bins=12, color="C0")
    axes.axvline(MISMATCH_MIN_DB, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlabel("stopband from tap currents (dB)")
    axes.set_ylabel("seeds")
    _save(plt, figure, axes, png,
          f"stopband over {len(folders)} mismatch seeds at tt, worst {stopbands.min():.2f} dB")


def transfer(spec, png):
    weights = driver_weights(Path("cells/ventap.spice").read_text())
    taps = sorted(weights)
    tap_sets = states(taps)
    codes = np.array([ones(tap_set, weights) for tap_set in tap_sets])
    plt, figure, axes = _figure()
    for corner in CORNERS:
        levels = -read_states(_run(spec, "transfer", corner) / "transfer.txt",
                              [state_label(tap_set, taps) for tap_set in tap_sets])
        low, high = levels[codes == 0][0], levels[codes == codes.max()][0]
        step = (high - low) / codes.max()
        inl = (levels - low - step * codes) / step
        order = np.argsort(codes)
        worst = inl_figures(codes, levels)["inl_units"]
        axes.plot(codes[order], inl[order], marker="o", markersize=3, linewidth=0.8,
                  label=f"{corner}, worst {worst:.3f}")
    axes.set_xlabel("units steered to outp")
    axes.set_ylabel("INL (units)")
    axes.legend(fontsize=7)
    _save(plt, figure, axes, png, "static transfer, transfer bench")


def main(spec, doc):
    doc = Path(doc)
    frequency_response(spec, doc / "frequency_response.png")
    wake(spec, doc / "wake_tt.png")
    mismatch(spec, doc / "stopband_mismatch.png")
    transfer(spec, doc / "static_transfer.png")
    plot_model_spectrum(_run(spec, "model", "tt"), doc / "model_spectrum_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
