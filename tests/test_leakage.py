import pytest

from ventap.leakage import COLUMNS, leak_figures


def point(**changes):
    values = {
        "v(vdd)": 1.32,
        "i(va)": 0.5e-6,
        "i(vla)": 0.33e-6,
        "i(vpa)": 0.2e-6,
        "i(vna)": 0.13e-6,
        "v(outp_a)": 1.25,
        "v(outn_a)": 1.3,
        "i(vpb)": 309e-6,
        "v(outp_b)": 0.86,
        "v(outn_b)": 1.31,
    }
    values.update(changes)
    return values


def test_known_point():
    figures = leak_figures(point())
    assert figures["leak_ua"] == pytest.approx(0.33)
    assert figures["idd_pd_ua"] == pytest.approx(0.5)
    assert figures["load_rail_pd_ua"] == pytest.approx(0.33)
    assert figures["outp_pd_v"] == pytest.approx(1.25)
    assert figures["outn_pd_v"] == pytest.approx(1.3)
    assert figures["full_scale_ua"] == pytest.approx(309)
    assert figures["full_scale_mv"] == pytest.approx(450)
    assert figures["idle_drop_mv"] == pytest.approx(10)


def test_outputs_in_both_orders():
    swapped = leak_figures(point(**{"v(outp_b)": 1.31, "v(outn_b)": 0.86}))
    assert swapped["full_scale_mv"] == pytest.approx(-450)
    assert swapped["idle_drop_mv"] == pytest.approx(460)
    one_side = leak_figures(point(**{"i(vpa)": 0.0, "i(vna)": 0.33e-6}))
    assert one_side["leak_ua"] == pytest.approx(0.33)


@pytest.mark.parametrize("name", list(COLUMNS.values()))
def test_missing_column(name):
    values = point()
    del values[name]
    with pytest.raises(ValueError):
        leak_figures(values)
