import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ventap.crossed import (BENCHES, ONLY_AT, array_netlist, collect, crossings, main, merged_limits,
                            min_wake_cycles, read_printed, read_revision, read_time, read_wake_cycles,
                            render, spec_limits, verdict)

ROOT = Path(__file__).resolve().parents[1]

PRINTED = {
    "impulse": ("impulse {corner}: rload_ohm=1560.1, fullscale_ua={fullscale}, cs_step_mv=81.076, "
                "stopband_db={stopband}, tail_mv=0.5952\n"
                "row stopband, met on the schematic: 46.025 dB (at least 40) at {corner}\n"),
    "pd": "pd {corner}: idd_ones_ua=0.61, idd_zeros_ua=0.72, idd_ua=0.72, latches_off_rail=0\n",
    "skew": "skew {corner}: skew_rms_ps=4.196, skew_rising_rms_ps=4.2, skew_falling_rms_ps=4.19\n",
    "wake": ("wake {corner} wake_cycles=64.0: release_at=2.0117e-06, unmute_at=2.2793e-06, "
             "ready_at=2.3731e-06, lead_in_drift_uv=-0.03, kick_mv=95.02, kick_residue_mv=-3.9, time_us={wake_us}, line_settled_us=0.2693, "
             "unmute_us=0.2676, ready_us=0.3613, ready_margin_ns={margin}, final_mv=-523.93\n"
             "row wake, met on the schematic: {wake_us} us (at most 1) at {corner} wake_cycles=64.0\n"),
}
TAIL = "Not a sign-off. Schematic of ventap_load, sg13g2_buf_4 and 2 more; runs in build/x/spec\n"

CONFIG = """
include = "signoff/ventap.toml"
[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_cold_1v32"
process = "ss"
vdd = 1.32
temp = -20
[[corner]]
name = "ff_hot_1v08"
process = "ff"
vdd = 1.08
temp = 85
[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""

LOCKED = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "stopband"
figure = "impulse.stopband_db"
min = 40
[[spec]]
name = "fullscale"
figure = "impulse.fullscale_ua"
min = 285
max = 315
[[spec]]
name = "wake"
figure = "wake.time_us"
max = 1.0
[[spec]]
name = "wake_stretch"
figure = "wake.time_us"
max = 0.5
stretch = true
"""

OWN = """
[[spec]]
name = "ready_after_band"
figure = "wake.ready_margin_ns"
min = 0
"""

CORNERS = ["sf", "ss_cold_1v32", "ff_hot_1v08", "ff_hot_wcs"]
WAKE = (64, "file")


def write_runs(folder, corners, stopband=46.025, fullscale=306.73, wake_us=0.2865, margin=74.82,
               drop=None):
    for corner in corners:
        for bench in BENCHES:
            if corner not in ONLY_AT.get(bench, [corner]):
                continue
            (folder / bench).mkdir(parents=True, exist_ok=True)
            text = PRINTED[bench].format(corner=corner, stopband=stopband, fullscale=fullscale,
                                         wake_us=wake_us, margin=margin)
            if drop and drop[0] == bench:
                text = text.replace(f", {drop[1]}=", ", unused_figure=")
            (folder / bench / f"{corner}.out").write_text(text + TAIL)
            (folder / bench / f"{corner}.time").write_text("100.5 0.5 102.0\n")


def test_read_printed_known_line():
    figures, netlist, message = read_printed(PRINTED["impulse"].format(corner="sf", stopband=46.0,
                                                              fullscale=305.1) + TAIL,
                                    "impulse", "sf")
    assert figures == {"rload_ohm": 1560.1, "fullscale_ua": 305.1, "cs_step_mv": 81.076,
                       "stopband_db": 46.0, "tail_mv": 0.5952}
    assert netlist == "schematic"
    assert message is None
    # another corner's line is not read
    assert read_printed(PRINTED["pd"].format(corner="fs"), "pd", "sf")[0] == {}


@pytest.mark.parametrize("line", ["pd sf: idd_ua=lots\n", "pd sf: idd_ua=nan\n",
                                  "pd sf: idd_ua 0.7\n", "pd sf: \n",
                                  "pd sf: idd_ua=0.7\npd sf: idd_ua=0.8\n"])
def test_read_printed_rejects_garbled(line):
    with pytest.raises(ValueError):
        read_printed(line, "pd", "sf")


FAILED = ("pd ss_cold_bcs: ngspice: Error: Transient op failed, timestep too small and 6 more; "
          "see build/crossed/pd/ss_cold_bcs/spec/pd/ss_cold_bcs/run.log\n")


def test_failed_run_gives_its_message():
    figures, _, message = read_printed(FAILED, "pd", "ss_cold_bcs", failed=True)
    assert figures == {}
    assert message == "ngspice: Error: Transient op failed, timestep too small and 6 more"
    # the same line from a run that exited 0 is garbled
    with pytest.raises(ValueError):
        read_printed(FAILED, "pd", "ss_cold_bcs")


def test_failed_run_is_a_miss_with_its_message(tmp_path):
    write_runs(tmp_path, CORNERS)
    (tmp_path / "pd" / "sf.out").write_text(FAILED.replace("ss_cold_bcs", "sf") + TAIL)
    (tmp_path / "pd" / "sf.time").write_text("Command exited with non-zero status 1\n311.2 0.9 311.7\n")
    text, misses = render(crossings(CONFIG, LOCKED), collect(tmp_path, CORNERS, 64),
                          spec_limits(LOCKED), "make crossed", "abc1234", WAKE)
    assert ("pd", "idd_ua", "sf", None, "miss") in misses
    assert "     - 312 s, schematic, failed" in text
    assert "- pd at sf: ngspice: Error: Transient op failed" in text


def test_read_time():
    assert read_time("100.5 0.5 102.0") == (pytest.approx(101.0), False)
    assert read_time("Command exited with non-zero status 1\n20.0 1.0 22.0\n") == (pytest.approx(21.0), True)
    with pytest.raises(ValueError):
        read_time("100.5 0.5")
    with pytest.raises(ValueError):
        read_time("Command exited with non-zero status 1")


def test_read_revision(tmp_path):
    path = tmp_path / "revision"
    path.write_text("1e87222\n")
    assert read_revision(path) == "1e87222"
    path.write_text("1e87222\nwith uncommitted changes\n")
    assert read_revision(path) == "1e87222 with uncommitted changes"
    path.write_text("fatal: not a git repository\n")
    with pytest.raises(ValueError):
        read_revision(path)
    with pytest.raises(ValueError):
        read_revision(tmp_path / "none")


def test_spec_limits_skip_stretch_rows():
    limits = spec_limits(LOCKED)
    assert limits == {"impulse.stopband_db": {"min": 40},
                      "impulse.fullscale_ua": {"min": 285, "max": 315},
                      "wake.time_us": {"max": 1.0}}


def test_locked_limits_are_read():
    limits = spec_limits((ROOT / "signoff" / "ventap.limits.toml").read_text())
    assert limits["impulse.stopband_db"] == {"min": 40}
    assert limits["pd.idd_ua"] == {"max": 2}


def test_crossings_leave_locked_corners_out():
    names = [corner["name"] for corner in crossings(CONFIG + LOCKED, LOCKED)]
    assert names == CORNERS
    with pytest.raises(ValueError):
        crossings(LOCKED, LOCKED)


def test_verdicts():
    assert verdict(41.0, {"min": 40}, {"min": 42}) == "over budget"
    assert verdict(39.9, {"min": 40}, {"min": 42}) == "miss"
    assert verdict(43.0, {"min": 40}, {"min": 42}) == "pass"
    assert verdict(316.0, {"min": 285, "max": 315}, {}) == "miss"
    assert verdict(284.0, {"min": 285, "max": 315}, {}) == "miss"
    assert verdict(0.6, {}, {}) == "printed"
    assert verdict(None, {}, {}) == "miss"
    assert verdict(None, {"max": 2}, {}) == "miss"


def test_table_from_known_runs(tmp_path):
    write_runs(tmp_path, CORNERS, stopband=39.5)
    corners = crossings(CONFIG, LOCKED)
    results = collect(tmp_path, CORNERS, 64)
    text, misses = render(corners, results, spec_limits(LOCKED), "make crossed", "abc1234", WAKE)
    assert text.startswith(".. generated by make crossed")
    assert "revision abc1234" in text
    assert "     - 39.5 dB, miss" in text
    assert "     - 306.73 uA, pass" in text
    assert "     - 101 s, schematic" in text
    assert ("impulse", "stopband_db", "sf", 39.5, "miss") in misses
    assert ("impulse", "cs_step_mv", "ff_hot_wcs", 81.076, "over budget") in misses


def test_missing_figure_is_a_miss(tmp_path):
    write_runs(tmp_path, CORNERS, drop=("pd", "idd_ua"))
    corners = crossings(CONFIG, LOCKED)
    text, misses = render(corners, collect(tmp_path, CORNERS, 64),
                          spec_limits(LOCKED), "make crossed", "abc1234", WAKE)
    assert "     - none, miss" in text
    assert ("pd", "idd_ua", "sf", None, "miss") in misses


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, CORNERS[:3])
    with pytest.raises(ValueError, match="missing"):
        collect(tmp_path, CORNERS, 64)
    (tmp_path / "pd" / "sf.time").unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(tmp_path, CORNERS[:3], 64)


def test_missing_wake_run_fails(tmp_path):
    write_runs(tmp_path, CORNERS)
    (tmp_path / "wake" / "ff_hot_1v08.out").unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(tmp_path, CORNERS, 64)


def test_wake_crossing_absent_from_the_configuration_fails(tmp_path):
    write_runs(tmp_path, CORNERS)
    with pytest.raises(ValueError, match="ff_hot_1v08"):
        collect(tmp_path, ["sf", "ss_cold_1v32", "ff_hot_wcs"], 64)


EXTRACTED = ("* ventap_array, extracted by Magic\n.subckt ventap_array vss vb outp outn\n"
             ".ends ventap_array\n.subckt ventap_load vdd vss outp outn\n.ends\n")
SCHEMATIC = ".subckt ventap_array vss vb outp outn\n.ends\n.subckt ventap_load vdd vss outp outn\n.ends\n"


def test_array_netlist_known_texts():
    assert array_netlist(EXTRACTED) == "extracted array"
    assert array_netlist(SCHEMATIC) == "schematic array"
    assert array_netlist(".subckt ventap_load vdd vss outp outn\n.ends\n") is None
    assert array_netlist(None) is None


def test_table_names_the_array_netlist_of_each_run(tmp_path):
    write_runs(tmp_path, CORNERS)
    for corner, cells in (("sf", EXTRACTED), ("ff_hot_wcs", SCHEMATIC)):
        folder = tmp_path / "skew" / corner / "spec" / "skew" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    results = collect(tmp_path, CORNERS, 64)
    assert results["skew", "sf"][1] == "schematic, extracted array"
    assert results["skew", "ff_hot_wcs"][1] == "schematic, schematic array"
    assert results["pd", "sf"][1] == "schematic"
    text, misses = render(crossings(CONFIG, LOCKED), results, spec_limits(LOCKED), "make crossed", "abc1234", WAKE)
    assert "     - 101 s, schematic, extracted array" in text
    assert "     - 0.72 uA, pass" in text


def test_read_printed_wake_run():
    text = PRINTED["wake"].format(corner="ss_cold_1v32", wake_us=0.2865, margin=74.82) + TAIL
    figures, netlist, message = read_printed(text, "wake", "ss_cold_1v32", at=("wake_cycles", 64))
    assert figures["time_us"] == 0.2865
    assert figures["line_settled_us"] == 0.2693
    assert figures["ready_margin_ns"] == 74.82
    assert netlist == "schematic"
    assert message is None


@pytest.mark.parametrize("line, at", [
    ("wake ff_hot_1v08 wake_cycles=96.0: time_us=0.44\n", ("wake_cycles", 64)),
    ("wake ff_hot_1v08: time_us=0.44\n", ("wake_cycles", 64)),
    ("wake ff_hot_1v08 stop=2e-06: time_us=0.44\n", ("wake_cycles", 64)),
    ("wake ff_hot_1v08 wake_cycles=lots: time_us=0.44\n", ("wake_cycles", 64)),
    ("wake ff_hot_1v08 wake_cycles=64.0: time_us=0.44\n", None),
    ("wake ff_hot_1v08 wake_cycles=64.0: time_us=0.44, ready_margin_ns=-\n", ("wake_cycles", 64)),
])
def test_wake_run_at_another_setting_fails(line, at):
    with pytest.raises(ValueError):
        read_printed(line, "wake", "ff_hot_1v08", at=at)


def test_wake_figures_in_the_table(tmp_path):
    write_runs(tmp_path, CORNERS, wake_us=1.2, margin=-3.5)
    results = collect(tmp_path, CORNERS, 64)
    assert ("wake", "sf") not in results
    text, misses = render(crossings(CONFIG, LOCKED), results, merged_limits(LOCKED, OWN),
                          "make crossed", "abc1234", WAKE)
    assert "The wake bench runs only at ss_cold_1v32 and ff_hot_1v08" in text
    assert "wake_cycles 64, the sequencer's MIN_WAKE_CYCLES in rtl/ventap_seq.sv" in text
    figures = text[text.index("   * - wake.ready_margin_ns"):].splitlines()
    assert figures[1:7] == ["     - 0 ns min", "     - ", "     - not run", "     - -3.5 ns, miss",
                            "     - -3.5 ns, miss", "     - not run"]
    assert "   * - wake.time_us\n     - 1 us max\n" in text
    assert "     - 1.2 us, miss" in text
    assert "     - 0.2693 us, printed" in text
    assert ("wake", "time_us", "ss_cold_1v32", 1.2, "miss") in misses
    assert ("wake", "ready_margin_ns", "ff_hot_1v08", -3.5, "miss") in misses
    assert not [miss for miss in misses if miss[0] == "wake" and miss[2] in ("sf", "ff_hot_wcs")]
    runs = text[text.index("   * - wake\n"):].splitlines()
    assert runs[1:5] == ["     - not run", "     - 101 s, schematic", "     - 101 s, schematic",
                         "     - not run"]


def test_wake_figures_pass_within_limits(tmp_path):
    write_runs(tmp_path, CORNERS)
    text, misses = render(crossings(CONFIG, LOCKED), collect(tmp_path, CORNERS, 64),
                          merged_limits(LOCKED, OWN), "make crossed", "abc1234", WAKE)
    assert "     - 74.82 ns, pass" in text
    assert "     - 0.2865 us, pass" in text
    assert not [miss for miss in misses if miss[0] == "wake"]


def test_missing_wake_figure_is_a_miss(tmp_path):
    write_runs(tmp_path, CORNERS, drop=("wake", "ready_margin_ns"))
    text, misses = render(crossings(CONFIG, LOCKED), collect(tmp_path, CORNERS, 64),
                          merged_limits(LOCKED, OWN), "make crossed", "abc1234", WAKE)
    assert ("wake", "ready_margin_ns", "ss_cold_1v32", None, "miss") in misses
    assert ("wake", "ready_margin_ns", "ff_hot_1v08", None, "miss") in misses


def test_wake_run_at_another_wake_cycles_fails(tmp_path):
    write_runs(tmp_path, CORNERS)
    with pytest.raises(ValueError, match="wake_cycles"):
        collect(tmp_path, CORNERS, 72)
    with pytest.raises(ValueError):
        collect(tmp_path, CORNERS)


def test_wake_run_folder_named_after_its_setting(tmp_path):
    write_runs(tmp_path, CORNERS)
    folder = tmp_path / "wake" / "ff_hot_1v08" / "spec" / "wake" / "ff_hot_1v08_wake_cycles_64.0"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    assert collect(tmp_path, CORNERS, 64)["wake", "ff_hot_1v08"][1] == "schematic, extracted array"
    (folder.parent / "ff_hot_1v08_wake_cycles_72.0").mkdir()
    (folder.parent / "ff_hot_1v08_wake_cycles_72.0" / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(ValueError, match="2 runs"):
        collect(tmp_path, CORNERS, 64)


def test_wake_cycles_given_to_make_is_named():
    text = render(crossings(CONFIG, LOCKED), {}, {}, "make crossed", "abc1234", (72, "command line"))[0]
    assert "wake_cycles 72, given to make as MIN_WAKE_CYCLES (command line) and not read from the RTL" in text


def test_read_wake_cycles(tmp_path):
    path = tmp_path / "wake_cycles"
    path.write_text("64 file\n")
    assert read_wake_cycles(path) == (64, "file")
    path.write_text("72 command line\n")
    assert read_wake_cycles(path) == (72, "command line")
    for garbled in ("file\n", " file\n", "64\n", "64.5 file\n", "64 makefile\n"):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            read_wake_cycles(path)
    with pytest.raises(ValueError, match="missing"):
        read_wake_cycles(tmp_path / "none")


def test_merged_limits_keep_the_tighter_bound():
    limits = merged_limits(LOCKED, OWN, "[[spec]]\nname = 'x'\nfigure = 'impulse.stopband_db'\nmin = 42\n")
    assert limits["wake.ready_margin_ns"] == {"min": 0}
    assert limits["wake.time_us"] == {"max": 1.0}
    assert limits["impulse.stopband_db"] == {"min": 42}
    assert limits["impulse.fullscale_ua"] == {"min": 285, "max": 315}


def rtl_with(line):
    # the sequencer's RTL with its own MIN_WAKE_CYCLES, if any, replaced by line
    lines = [kept for kept in (ROOT / "rtl" / "ventap_seq.sv").read_text().splitlines()
             if "MIN_WAKE_CYCLES" not in kept.split("//")[0] or "parameter" not in kept]
    anchor = [number for number, kept in enumerate(lines) if "parameter int SETTLE_CYCLES" in kept]
    assert len(anchor) == 1
    if line:
        lines.insert(anchor[0] + 1, line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("line", ["    parameter int MIN_WAKE_CYCLES = 64",
                                  "    parameter int MIN_WAKE_CYCLES = 64,",
                                  "    parameter int MIN_WAKE_CYCLES=64  // least honest boost"])
def test_min_wake_cycles_from_the_rtl(line):
    assert min_wake_cycles(rtl_with(line)) == 64


@pytest.mark.parametrize("line", [None, "    // parameter int MIN_WAKE_CYCLES = 64",
                                  "    parameter int MIN_WAKE_CYCLES = 8'd64",
                                  "    parameter int MIN_WAKE_CYCLES = 2 * 32",
                                  "    parameter int MIN_WAKE_CYCLES = 0",
                                  "    parameter int MIN_WAKE_CYCLES = 256",
                                  "    parameter int MIN_WAKE_CYCLES = 64,\n    parameter int MIN_WAKE_CYCLES = 72"])
def test_min_wake_cycles_absent_or_garbled_fails(line):
    with pytest.raises(ValueError):
        min_wake_cycles(rtl_with(line))


def test_min_wake_cycles_command(tmp_path, capsys):
    path = tmp_path / "ventap_seq.sv"
    path.write_text(rtl_with("    parameter int MIN_WAKE_CYCLES = 72"))
    main(["crossed", "--min-wake-cycles", str(path)])
    assert capsys.readouterr().out == "72\n"
    path.write_text(rtl_with(None))
    with pytest.raises(SystemExit) as stopped:
        main(["crossed", "--min-wake-cycles", str(path)])
    assert "MIN_WAKE_CYCLES" in str(stopped.value.code)
    with pytest.raises(SystemExit):
        main(["crossed", "--min-wake-cycles", str(tmp_path / "none.sv")])


def make_min_wake_cycles(folder, rtl_text, *overrides):
    # the Makefile's rule, on a copy of the project with the given RTL
    (folder / "rtl").mkdir()
    (folder / "rtl" / "ventap_seq.sv").write_text(rtl_text)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "ventap", folder / "ventap", ignore=shutil.ignore_patterns("__pycache__"))
    return subprocess.run(["make", "-s", "--eval", "show: ; @echo $(MIN_WAKE_CYCLES) $(origin MIN_WAKE_CYCLES)",
                           "show", f"PYTHON={sys.executable}", *overrides],
                          cwd=folder, capture_output=True, text=True)


def test_makefile_reads_min_wake_cycles(tmp_path):
    done = make_min_wake_cycles(tmp_path, rtl_with("    parameter int MIN_WAKE_CYCLES = 64"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "64 file\n"


def test_makefile_min_wake_cycles_on_the_command_line(tmp_path):
    done = make_min_wake_cycles(tmp_path, rtl_with(None), "MIN_WAKE_CYCLES=72")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "72 command line\n"


def test_makefile_stops_without_min_wake_cycles(tmp_path):
    done = make_min_wake_cycles(tmp_path, rtl_with(None))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "MIN_WAKE_CYCLES could not be read from rtl/ventap_seq.sv" in done.stderr
