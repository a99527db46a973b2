"""Frequency response and model spectrum at tt from the model bench.

Usage: python3 -m benches.demo RUN_FOLDER DOC_FOLDER"""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches.impulse_post import STEP
from ventap import FS_HZ, model
from ventap.spectra import designed_response_db, plot_spectrum, response_db, sndr_db

EXPECTED_MINUTES = 14
POLL_S = 20
STOPBAND_MIN_DB = 40
RUN = "spec/model/tt"

# files that the model bench writes in the order of its steps
STAGES = [
    ("cells/ventap_array/flat.spice", "array extracted, netlists being written"),
    (f"{RUN}/model_small.sp", "static tap currents, output pole, gate line and .noise"),
    (f"{RUN}/model_edge.sp", "edge patterns: still, against, +96 and -96 units of code"),
    (f"{RUN}/model_impulse.sp", "transistor impulse response: an isolated 0 in all ones"),
    (f"{RUN}/params.txt", "parameters written, the model runs its records in Verilator"),
]


def stage(folder):
    reached = "extracting the drawn array"
    for path, words in STAGES:
        if (folder / path).exists():
            reached = words
    return reached


def run_bench(folder):
    log_path = folder.with_suffix(".log")
    command = ["signoff", "sim", "signoff/ventap.toml", "model", "--corner", "tt",
               "-j", "1", "--out", str(folder)]
    print(f"demo: {' '.join(command)}", flush=True)
    print(f"demo: about {EXPECTED_MINUTES} minutes on one core; signoff's output goes to {log_path}",
          flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        last = None
        while process.poll() is None:
            time.sleep(POLL_S if last else 2)
            now = stage(folder)
            if now != last:
                print(f"demo: {(time.monotonic() - start) / 60:4.1f} min  {now}", flush=True)
            last = now
    text = log_path.read_text(errors="replace")
    figures = [line for line in text.splitlines() if line.startswith("model tt:")]
    # signoff sim exits 1 when a row is missed, and the SNDR row is open
    if process.returncode not in (0, 1) or len(figures) != 1:
        print(text[-3000:], file=sys.stderr)
        sys.exit(f"demo: signoff sim failed with exit {process.returncode}")
    for line in text.splitlines():
        if line.startswith("row ") and " missed " in line:
            print(f"demo: {line}", flush=True)
    for pair in figures[0].split(": ", 1)[1].split(", "):
        if pair.startswith(("sndr", "model_stopband", "transistor_stopband", "stopband_error")):
            print(f"demo: {pair}", flush=True)
    print(f"demo: bench done in {(time.monotonic() - start) / 60:.1f} min", flush=True)


def _read_response(path):
    if not path.is_file():
        sys.exit(f"demo: {path} is missing")
    return np.loadtxt(path)


def response_axes(axes):
    """Stopband band, the limit and the scales of a frequency response plot."""
    axes.axvspan(FS_HZ / 8e6, FS_HZ / 2e6, color="0.92")
    axes.axhline(-STOPBAND_MIN_DB, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, FS_HZ / 2e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB relative to DC")
    axes.legend(fontsize=7, loc="upper right")


def plot_response(run, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.linspace(0, FS_HZ / 2, 1025)
    circuit = response_db(_read_response(run / "transistor_impulse.txt"), STEP, freqs)
    modelled = response_db(_read_response(run / "model_impulse.txt"), model.PERIOD_S / model.STEPS,
                           freqs / (FS_HZ * model.PERIOD_S))
    designed = designed_response_db(freqs)
    stop = freqs >= FS_HZ / 8
    print(f"demo: stopband peak {circuit[stop].max():.2f} dB (circuit), {modelled[stop].max():.2f} dB "
          f"(model), {designed[stop].max():.2f} dB (designed)", flush=True)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(freqs / 1e6, designed, color="k", linewidth=0.8, label="designed weights, held")
    axes.plot(freqs / 1e6, circuit, linewidth=0.8, label="whole circuit, tt, extracted array")
    axes.plot(freqs / 1e6, modelled, linewidth=0.8, linestyle="--", label="model, tt parameters")
    response_axes(axes)
    axes.grid(True, linewidth=0.3)
    axes.set_title("frequency response, model bench at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"demo: wrote {png}", flush=True)


def plot_model_spectrum(run, png):
    params = model.read_params(run / "params.txt")
    print("demo: the model plays 262,144 clocks of the -6 dBFS tone with the tt parameters", flush=True)
    record = model.record(params, run / "model")
    sndr = sndr_db(record)
    print(f"demo: model sndr_db = {sndr:.2f}", flush=True)
    plot_spectrum(png, record, title=f"model output at tt, -6 dBFS tone, SNDR {sndr:.1f} dB in 1 MHz")
    print(f"demo: wrote {png}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_folder, doc = Path(sys.argv[1]), Path(sys.argv[2])
    run_bench(run_folder)
    plot_response(run_folder / RUN, doc / "frequency_response_tt.png")
    plot_model_spectrum(run_folder / RUN, doc / "model_spectrum_tt.png")
