"""Figures of the leak bench, from its operating point."""

COLUMNS = {
    "vdd": "v(vdd)",
    "rail_asleep": "i(va)",
    "load_rail_asleep": "i(vla)",
    "outp_current_asleep": "i(vpa)",
    "outn_current_asleep": "i(vna)",
    "outp_asleep": "v(outp_a)",
    "outn_asleep": "v(outn_a)",
    "outp_current": "i(vpb)",
    "outp": "v(outp_b)",
    "outn": "v(outn_b)",
}


def leak_figures(point):
    """Power-down leakage of copy a and the all-ones state of copy b.

    idle_drop_mv is how far the output that carries no current sits under
    vdd, which is the drop of a header shared by both loads."""
    missing = [name for name in COLUMNS.values() if name not in point]
    if missing:
        raise ValueError(f"the operating point lacks {missing}")
    value = {key: point[name] for key, name in COLUMNS.items()}
    return {
        "leak_ua": 1e6 * (value["outp_current_asleep"] + value["outn_current_asleep"]),
        "idd_pd_ua": 1e6 * value["rail_asleep"],
        "load_rail_pd_ua": 1e6 * value["load_rail_asleep"],
        "outp_pd_v": value["outp_asleep"],
        "outn_pd_v": value["outn_asleep"],
        "full_scale_ua": 1e6 * value["outp_current"],
        "full_scale_mv": 1e3 * (value["outn"] - value["outp"]),
        "idle_drop_mv": 1e3 * (value["vdd"] - value["outn"]),
    }
