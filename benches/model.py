"""Model bench: block runs at this corner, the model's parameters, and the
model's figures against the transistor impulse."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.impulse_post import STEP as IMPULSE_STEP
from benches.impulse_post import response as impulse_response
from ventap import TAPS
from ventap import extract, model
from ventap.benchdata import read_point, read_table, value_at
from ventap.edge import charge_asymmetry, code, pattern_spread, switch_delays, tap_asymmetries, window_charge
from ventap.skew import clock_edges
from ventap.spectra import BAND_HZ, impulse_stopband_db
from ventap.stimulus import PERIOD_S
from ventap.transfer import driver_weights

ROOT = Path.cwd()
DECKS = {
    "small": ROOT / "benches" / "model_small.sp",
    "edge": ROOT / "benches" / "model_edge.sp",
    "impulse": ROOT / "benches" / "impulse.sp",
}
STDCELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# repeating streams of the edge deck; each window holds whole periods of its
# stream and starts two edges after the static start
PATTERNS = {
    "still": (0, 0, 1, 1),
    "against": (0, 1),
    "level": (0, 1, 1, 1),
    "level_low": (1, 0, 0, 0),
}
WINDOWS = {"still": (2, 6), "against": (2, 4), "level": (2, 6), "level_low": (2, 6)}
TEST_CURRENT = 300e-6

# noise band from the bin width of the SNDR record (256 MHz over 262,144) to the signal band
NOISE_LOW_HZ = 1e3

# gate line 20 ns after the release of pd with boost (the kick residue), from
# the kick bench at revision a0912c3 on the extracted array, before the load
# header and the replica's hold; that bench no longer finishes, so these
# figures stand in for a run. Its drivers left power-down two clocks after pd.
KICK_RESIDUE_V = {"tt": -3.9e-3, "ss_cold": 0.4e-3, "ff_hot": 7.7e-3}
KICK_AFTER_S = 20e-9 - 2 * PERIOD_S

FAILURES = re.compile(r"^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", re.IGNORECASE | re.MULTILINE)


def compose(name, folder, header, netlist, kit):
    """The deck of a template, with the corner's header and netlist, the
    kit's standard cells and the project's files by absolute path."""
    title, *body = DECKS[name].read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit / STDCELLS}"]
    if name == "small":
        lines.append(".option sparse")
    for line in body:
        if line.lower().startswith(".include "):
            line = f".include {ROOT / line.split(None, 1)[1]}"
        lines.append(line)
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(name, folder, header, netlist, kit):
    """Run one deck in the bench's folder; returns its CPU seconds."""
    deck = compose(name, folder, header, netlist, kit)
    log = folder / f"model_{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    failure = FAILURES.search(log.read_text())
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise SystemExit(f"the {name} run failed ({reason}), see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def static_taps(folder, units):
    """Unit current, weights and load resistance from the static states."""
    zeros = read_point(folder / "small_zeros.txt", ["v(outp)", "v(outn)", "v(rl_p)", "v(rl_n)"])
    resistance = (zeros["v(rl_n)"] - zeros["v(rl_p)"]) / TEST_CURRENT
    alone = {}
    for tap in units:
        level = read_point(folder / f"small_tap{tap}", ["v(outp)", "v(outn)"])
        alone[tap] = level["v(outp)"] - level["v(outn)"]
    zero_level = zeros["v(outp)"] - zeros["v(outn)"]
    unit_current, weights = extract.tap_weights(zero_level, alone, resistance)
    return unit_current, weights, resistance, zero_level


def small_signal(folder, zero_level, celsius):
    """Output pole, load resistance, gate line, noise and the resistor check."""
    freqs, pole = extract.read_columns(folder / "small_pole.txt", "frequency", ["pole_re", "pole_im"])
    pole_s = extract.dominant_pole(freqs, pole["pole_re"] + 1j * pole["pole_im"])
    # the test current leaves outp and enters outn, so outp - outn moves by -2 R
    resistance = -pole["pole_re"][0] / 2
    if not resistance > 0:
        raise SystemExit(f"the output's transimpedance has the wrong sign ({pole['pole_re'][0]:g} ohm)")

    freqs, line = extract.read_columns(folder / "small_line.txt", "frequency", ["line_re", "line_im", "out_re", "out_im"])
    line_tau_s = extract.dominant_pole(freqs, line["line_re"] + 1j * line["line_im"])
    gain_per_volt = line["out_re"][0] / line["line_re"][0] / zero_level
    if not gain_per_volt > 0:
        raise SystemExit(f"the output does not follow the gate line ({gain_per_volt:g} per volt)")

    freqs, balanced = extract.read_columns(folder / "small_noise_balanced.txt", "frequency", ["onoise_spectrum"])
    loaded_freqs, loaded = extract.read_columns(folder / "small_noise_zeros.txt", "frequency", ["onoise_spectrum"])
    if not np.array_equal(freqs, loaded_freqs):
        raise SystemExit("the two noise runs have different frequencies")
    power = extract.band_power(freqs, balanced["onoise_spectrum"], NOISE_LOW_HZ, BAND_HZ)
    noise_a_rthz = math.sqrt(power / (BAND_HZ - NOISE_LOW_HZ)) / resistance
    gain_noise_rthz = extract.gain_noise(freqs, loaded["onoise_spectrum"], balanced["onoise_spectrum"],
                                         zero_level, NOISE_LOW_HZ, BAND_HZ)

    _, check = extract.read_columns(folder / "small_check.txt", "frequency", ["onoise_spectrum"])
    resistor = read_point(folder / "small_zeros.txt", ["v(rcheck)"])["v(rcheck)"] / 10e-6
    ratio = extract.resistor_noise_ratio(check["onoise_spectrum"][1], resistor, celsius)
    if not 0.8 < ratio < 1.25:
        raise SystemExit(f"rppd gives {ratio:.3f} of its thermal noise, so .noise cannot be trusted")
    return {
        "pole_s": pole_s,
        "resistance": resistance,
        "line_tau_s": line_tau_s,
        "gain_per_volt": gain_per_volt,
        "noise_a_rthz": noise_a_rthz,
        "gain_noise_rthz": gain_noise_rthz,
        "resistor_noise_ratio": ratio,
    }


def edge_runs(folder, units, vdd, static_unit_current):
    """Currents, switch delays and transition charges of the four patterns,
    and the edge rows' figures. Each run's static level is checked against
    the unit current of the static tap runs."""
    taps = sorted(units)
    gates = [f"v(xdut.xdac.{side}{tap})" for tap in taps for side in ("sp", "sn")]
    runs = {}
    for name, pattern in PATTERNS.items():
        times, columns = read_table(folder / f"edge_{name}.txt", ["v(clk)", "v(rl_p)", "v(rl_n)", "v(outp)", "v(outn)"] + gates)
        edges = clock_edges(times, columns["v(clk)"], vdd / 2)
        first, last = WINDOWS[name]
        if edges.size != last + 1:
            raise SystemExit(f"{edges.size} clock edges in the {name} run, {last + 1} expected")
        resistance = (value_at(times, columns["v(rl_n)"], 0) - value_at(times, columns["v(rl_p)"], 0)) / TEST_CURRENT
        current = -(columns["v(outp)"] - columns["v(outn)"]) / resistance
        runs[name] = times, columns, edges, current

    # unit current from the static start at +96 units of code
    times, _, _, current = runs["level"]
    unit_current = value_at(times, current, 0) / code(PATTERNS["level"], units, -1)

    delays, worst, rows, charges = {}, {}, [], []
    for name, pattern in PATTERNS.items():
        times, columns, edges, current = runs[name]
        first, last = WINDOWS[name]
        static = value_at(times, current, 0)
        extract.check_level(static, pattern, units, static_unit_current)
        rows.append(extract.charge_row(pattern, units, first, last))
        charges.append(window_charge(times, current, edges, first, last, static))

        asymmetry = charge_asymmetry(times, current, edges, first, last, static, unit_current, pattern, units)
        if name.startswith("level"):
            worst[name] = asymmetry
            continue
        delays[name] = {}
        for tap in taps:
            difference = columns[f"v(xdut.xdac.sp{tap})"] - columns[f"v(xdut.xdac.sn{tap})"]
            delays[name][tap] = switch_delays(times, edges, difference, pattern, tap, first, last)
        per_tap, _ = tap_asymmetries(delays[name], units, asymmetry)
        worst[name] = extract.largest(per_tap.values())

    q0, qn, q1, q2 = extract.transition_charges(rows, charges)
    return {
        "q": (q0, qn, q1, q2),
        "delays": delays,
        "asymmetry_ps": 1e12 * abs(extract.largest(worst.values())),
        "pattern_spread_ps": 1e12 * pattern_spread(delays["still"], delays["against"]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kit = Path(os.environ.get("PDK_ROOT", ""))
    if not (kit / STDCELLS).is_file():
        raise SystemExit(f"the kit's standard cells are not at {kit / STDCELLS} (PDK_ROOT)")
    if corner not in KICK_RESIDUE_V:
        raise SystemExit(f"no kick residue is known at corner {corner}")
    units = driver_weights((ROOT / "cells" / "ventap.spice").read_text())

    # a rerun into the same folder must not read an earlier run's output
    for pattern in ("small_*", "edge_*.txt", "impulse.txt", "params.txt", "*_impulse.txt", "model_record.txt"):
        for path in folder.glob(pattern):
            path.unlink()

    cpu = {name: simulate(name, folder, header, netlist, kit) for name in DECKS}

    unit_current, weights, _, zero_level = static_taps(folder, units)
    small = small_signal(folder, zero_level, celsius)
    # the patterns' codes count the units that the static runs found on each
    # driven tap, so that a tap wired to another's units is read as wired
    edges = edge_runs(folder, {tap: weights[tap] for tap in units}, vdd, unit_current)
    # a stream's neighbours are sometimes still and sometimes switch against,
    # so each tap takes the mean of both patterns; with the still pattern's
    # crossings alone the model's stopband was 3.2 dB under the transistors'
    # (model bench at tt, extracted array)
    delays = extract.tap_delays([edges["delays"]["still"], edges["delays"]["against"]], weights)
    q0, qn, q1, q2 = edges["q"]

    params = {
        "unit_current_a": unit_current,
        **{f"weight_{tap}": weights[tap] for tap in range(TAPS)},
        **{f"delay_{tap}": delays[tap] for tap in range(TAPS)},
        "q0_c": q0,
        "qn_c": qn,
        "q1_c": q1,
        "q2_c": q2,
        "pole_s": small["pole_s"],
        "noise_a_rthz": small["noise_a_rthz"],
        "gain_noise_rthz": small["gain_noise_rthz"],
        "line_tau_s": small["line_tau_s"],
        "wake_error": extract.wake_error(KICK_RESIDUE_V[corner], KICK_AFTER_S, small["line_tau_s"], small["gain_per_volt"]),
        "seed": 1,
    }

    model.write_params(folder / "params.txt", params)
    params = model.read_params(folder / "params.txt")

    transistor = impulse_response(folder)
    np.savetxt(folder / "transistor_impulse.txt", transistor, fmt="%.9e",
               header=f"generated by benches/model.py: outp - outn (V) after an isolated 0, step {IMPULSE_STEP:.6e} s")
    work = folder / "model"
    results = model.figures(params, work)
    np.savetxt(folder / "model_impulse.txt", model.impulse(params, work), fmt="%.9e",
               header=f"generated by benches/model.py: outp - outn (A) after an isolated 0, step {model.PERIOD_S / model.STEPS:.6e} s")
    np.savetxt(folder / "model_record.txt", model.record(params, work, samples=4096), fmt="%.9e",
               header="generated by benches/model.py: per-clock outp - outn (A) of the -6 dBFS tone, first 4,096 clocks after the lead-in")

    results["transistor_stopband_db"] = impulse_stopband_db(transistor, IMPULSE_STEP)
    results["stopband_error_db"] = abs(results["model_stopband_db"] - results["transistor_stopband_db"])
    results["asymmetry_ps"] = edges["asymmetry_ps"]
    results["pattern_spread_ps"] = edges["pattern_spread_ps"]
    per_clock = unit_current * PERIOD_S
    results.update({
        "unit_current_ua": 1e6 * unit_current,
        "q0_ps": 1e12 * q0 / unit_current,
        "qn_ps": 1e12 * qn / unit_current,
        "q1_ppm": 1e6 * q1 / per_clock,
        "q2_ppm": 1e6 * q2 / per_clock,
        "pole_ns": 1e9 * small["pole_s"],
        "noise_na_rthz": 1e9 * small["noise_a_rthz"],
        "gain_noise_dbc": 10 * math.log10(small["gain_noise_rthz"] ** 2 * BAND_HZ),
        "line_tau_ns": 1e9 * small["line_tau_s"],
        "delay_spread_ps": 1e12 * extract.delay_spread(delays, weights),
        "wake_error": params["wake_error"],
        "gain_per_volt": small["gain_per_volt"],
        "rppd_noise_ratio": small["resistor_noise_ratio"],
    })
    results.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})

    bad = [name for name, value in results.items() if not math.isfinite(value)]
    if bad:
        raise SystemExit(f"figures that are not finite: {', '.join(bad)}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


def check(stream_folder, model_folder):
    """The stream bench's own bits through the model with a model bench
    run's parameters, against the transistor stream of the stream bench."""
    from benches.stimuli import STREAM_PERIODS, STREAM_SEED
    from ventap.stimulus import seeded_stream
    from ventap.transition import transition_fit

    played = np.loadtxt(ROOT / "build" / "stim" / "stream_bits.txt", dtype=int)
    bits = seeded_stream(TAPS + STREAM_PERIODS, STREAM_SEED)
    if not np.array_equal(bits[TAPS:], played):
        raise SystemExit("build/stim/stream_bits.txt is not the stream of benches/stimuli.py")
    times, columns = read_table(Path(stream_folder) / "stream.txt", ["out"])
    transistor = transition_fit(times, -columns["out"], played, start=PERIOD_S / 2)

    # the delay line fills with the history during the lead-in, as the
    # stream bench's initial conditions fill it
    params = model.read_params(Path(model_folder) / "params.txt")
    work = ROOT / "build" / "model_check"
    record = model.record(params, work, samples=STREAM_PERIODS, lead_in=TAPS, bits=bits)
    model_times, model_output = extract.held_waveform(record, PERIOD_S)
    fitted = transition_fit(model_times, model_output, played, start=0.0)

    residual_db = 20 * math.log10((fitted.linear_rms / fitted.unit_step) / (transistor.linear_rms / transistor.unit_step))
    ratio = fitted.transition_s / transistor.transition_s
    met = abs(residual_db) <= 2 and abs(ratio - 1) <= 0.2
    print(f"transistor_transition_ps = {1e12 * transistor.transition_s:.2f}")
    print(f"model_transition_ps = {1e12 * fitted.transition_s:.2f}")
    print(f"transistor_linear_residual_units = {transistor.linear_rms / transistor.unit_step:.5f}")
    print(f"model_linear_residual_units = {fitted.linear_rms / fitted.unit_step:.5f}")
    print(f"residual_difference_db = {residual_db:.2f}")
    print(f"transition_ratio = {ratio:.3f}")
    print(f"model_check = {'met' if met else 'missed'}")
    return 0 if met else 1


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--check":
        sys.exit(check(sys.argv[2], sys.argv[3]))
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m benches.model [--check STREAM_RUN MODEL_RUN]")
    sys.exit(main())
