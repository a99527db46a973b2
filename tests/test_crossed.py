from pathlib import Path

import pytest

from ventap.crossed import (BENCHES, array_netlist, collect, crossings, read_printed, read_revision,
                            read_time, render, spec_limits, verdict)

ROOT = Path(__file__).resolve().parents[1]

PRINTED = {
    "impulse": ("impulse {corner}: rload_ohm=1560.1, fullscale_ua={fullscale}, cs_step_mv=81.076, "
                "stopband_db={stopband}, tail_mv=0.5952\n"
                "row stopband, met on the schematic: 46.025 dB (at least 40) at {corner}\n"),
    "kick": ("kick {corner}: line_asleep=0.47149, kick_mv=95.02, kick_residue_mv=-3.9, "
             "kick_mv_noboost=120.4, asleep_offset_mv=-0.0341\n"),
    "pd": "pd {corner}: idd_ones_ua=0.61, idd_zeros_ua=0.72, idd_ua=0.72, latches_off_rail=0\n",
    "skew": "skew {corner}: skew_rms_ps=4.196, skew_rising_rms_ps=4.2, skew_falling_rms_ps=4.19\n",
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
name = "wake_stretch"
figure = "wake.time_us"
max = 0.5
stretch = true
"""


def write_runs(folder, corners, stopband=46.025, fullscale=306.73, drop=None):
    for corner in corners:
        for bench in BENCHES:
            (folder / bench).mkdir(parents=True, exist_ok=True)
            text = PRINTED[bench].format(corner=corner, stopband=stopband, fullscale=fullscale)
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
    assert read_printed(PRINTED["kick"].format(corner="fs"), "kick", "sf")[0] == {}


@pytest.mark.parametrize("line", ["kick sf: kick_mv=lots\n", "kick sf: kick_mv=nan\n",
                                  "kick sf: kick_mv 95\n", "kick sf: \n",
                                  "kick sf: kick_mv=95\nkick sf: kick_mv=96\n"])
def test_read_printed_rejects_garbled(line):
    with pytest.raises(ValueError):
        read_printed(line, "kick", "sf")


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
    write_runs(tmp_path, ["sf", "ff_hot_wcs"])
    (tmp_path / "pd" / "sf.out").write_text(FAILED.replace("ss_cold_bcs", "sf") + TAIL)
    (tmp_path / "pd" / "sf.time").write_text("Command exited with non-zero status 1\n311.2 0.9 311.7\n")
    text, misses = render(crossings(CONFIG, LOCKED), collect(tmp_path, ["sf", "ff_hot_wcs"]),
                          spec_limits(LOCKED), "make crossed", "abc1234")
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
                      "impulse.fullscale_ua": {"min": 285, "max": 315}}


def test_locked_limits_are_read():
    limits = spec_limits((ROOT / "signoff" / "ventap.limits.toml").read_text())
    assert limits["impulse.stopband_db"] == {"min": 40}
    assert limits["pd.idd_ua"] == {"max": 2}


def test_crossings_leave_locked_corners_out():
    names = [corner["name"] for corner in crossings(CONFIG + LOCKED, LOCKED)]
    assert names == ["sf", "ff_hot_wcs"]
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
    write_runs(tmp_path, ["sf", "ff_hot_wcs"], stopband=39.5)
    corners = crossings(CONFIG, LOCKED)
    results = collect(tmp_path, ["sf", "ff_hot_wcs"])
    text, misses = render(corners, results, spec_limits(LOCKED), "make crossed", "abc1234")
    assert text.startswith(".. generated by make crossed")
    assert "revision abc1234" in text
    assert "     - 39.5 dB, miss" in text
    assert "     - 306.73 uA, pass" in text
    assert "     - 101 s, schematic" in text
    assert ("impulse", "stopband_db", "sf", 39.5, "miss") in misses
    assert ("impulse", "cs_step_mv", "ff_hot_wcs", 81.076, "over budget") in misses


def test_missing_figure_is_a_miss(tmp_path):
    write_runs(tmp_path, ["sf", "ff_hot_wcs"], drop=("kick", "kick_mv"))
    corners = crossings(CONFIG, LOCKED)
    text, misses = render(corners, collect(tmp_path, ["sf", "ff_hot_wcs"]),
                          spec_limits(LOCKED), "make crossed", "abc1234")
    assert "     - none, miss" in text
    assert ("kick", "kick_mv", "sf", None, "miss") in misses


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, ["sf"])
    with pytest.raises(ValueError, match="missing"):
        collect(tmp_path, ["sf", "ff_hot_wcs"])
    (tmp_path / "pd" / "sf.time").unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(tmp_path, ["sf"])


EXTRACTED = ("* ventap_array, extracted by Magic\n.subckt ventap_array vss vb outp outn\n"
             ".ends ventap_array\n.subckt ventap_load vdd vss outp outn\n.ends\n")
SCHEMATIC = ".subckt ventap_array vss vb outp outn\n.ends\n.subckt ventap_load vdd vss outp outn\n.ends\n"


def test_array_netlist_known_texts():
    assert array_netlist(EXTRACTED) == "extracted array"
    assert array_netlist(SCHEMATIC) == "schematic array"
    assert array_netlist(".subckt ventap_load vdd vss outp outn\n.ends\n") is None
    assert array_netlist(None) is None


def test_table_names_the_array_netlist_of_each_run(tmp_path):
    write_runs(tmp_path, ["sf", "ff_hot_wcs"])
    for corner, cells in (("sf", EXTRACTED), ("ff_hot_wcs", SCHEMATIC)):
        folder = tmp_path / "skew" / corner / "spec" / "skew" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    results = collect(tmp_path, ["sf", "ff_hot_wcs"])
    assert results["skew", "sf"][1] == "schematic, extracted array"
    assert results["skew", "ff_hot_wcs"][1] == "schematic, schematic array"
    assert results["kick", "sf"][1] == "schematic"
    text, misses = render(crossings(CONFIG, LOCKED), results, spec_limits(LOCKED), "make crossed", "abc1234")
    assert "     - 101 s, schematic, extracted array" in text
    assert "     - 120.4 mV, printed" in text
