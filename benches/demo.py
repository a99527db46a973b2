"""Frequency response of the whole circuit at tt against the designed filter.

Usage: python3 -m benches.demo RUN_FOLDER PNG

Runs the impulse bench at tt on the extracted array through signoff, prints
its progress while ngspice runs, and plots the response."""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches.impulse_post import STEP, response
from ventap import FS_HZ
from ventap.spectra import designed_response_db, response_db

EXPECTED_MINUTES = 5
POLL_S = 20
STOPBAND_MIN_DB = 40

STAGES = [
    ("cells/ventap_array/flat.spice", "array extracted, netlists being written"),
    ("spec/impulse/tt/run.sp", "ngspice started: operating point of the whole circuit"),
    ("spec/impulse/tt/post.log", "transient done, reading the response"),
]


def stage(folder):
    reached = "extracting the drawn array"
    for path, words in STAGES:
        if (folder / path).exists():
            reached = words
    run_log = folder / "spec/impulse/tt/run.log"
    if not (folder / "spec/impulse/tt/post.log").exists() and run_log.exists():
        if "Initial Transient Solution" in run_log.read_text(errors="replace"):
            reached = "transient running: 33 clock periods with an isolated 0"
    return reached


def run_bench(folder):
    log_path = folder.with_suffix(".log")
    command = ["signoff", "sim", "signoff/ventap.toml", "impulse", "--corner", "tt",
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
            minutes = (time.monotonic() - start) / 60
            print(f"demo: {minutes:4.1f} min  {now}", flush=True)
            last = now
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        sys.exit(f"demo: signoff sim failed with exit {process.returncode}")
    figures = [line for line in text.splitlines() if line.startswith("impulse tt:")]
    if len(figures) != 1:
        sys.exit(f"demo: no figure line for impulse at tt in {log_path}")
    print(f"demo: {figures[0]}", flush=True)
    print(f"demo: bench done in {(time.monotonic() - start) / 60:.1f} min", flush=True)


def plot(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.linspace(0, FS_HZ / 2, 1025)
    circuit = response_db(response(folder / "spec/impulse/tt"), STEP, freqs)
    designed = designed_response_db(freqs)
    stop = freqs >= FS_HZ / 8
    print(f"demo: stopband peak {circuit[stop].max():.2f} dB (circuit), "
          f"{designed[stop].max():.2f} dB (designed)", flush=True)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(freqs / 1e6, designed, linewidth=0.8, label="designed weights, held")
    axes.plot(freqs / 1e6, circuit, linewidth=0.8, label="whole circuit, tt, extracted array")
    axes.axvspan(FS_HZ / 8e6, FS_HZ / 2e6, color="0.92")
    axes.axhline(-STOPBAND_MIN_DB, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, FS_HZ / 2e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB relative to DC")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("frequency response, impulse bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"demo: wrote {png}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_folder = Path(sys.argv[1])
    run_bench(run_folder)
    plot(run_folder, Path(sys.argv[2]))
