import numpy as np
import pytest

from ventap.release import release_figures

RELEASE, BOOST_END, SLEEP = 50e-9, 430e-9, 1e-3
REWAKE, STOP = 420e-9, 870e-9
ASLEEP = 0.5


def runs(offset, drift, held_gap=0.0):
    times = np.concatenate([np.linspace(0, 1e-6, 20001), np.linspace(1.01e-6, SLEEP, 1000)])
    line = np.where(times < RELEASE, ASLEEP, ASLEEP + 2e-3)
    held = np.where(times < BOOST_END + 2e-9, line, line + drift * (times - BOOST_END) / (SLEEP - BOOST_END))
    later = np.linspace(0, STOP, 87001)
    final = ASLEEP + 0.3e-3
    # 100 ns time constant from the offset at the release
    line_later = np.where(later < REWAKE, ASLEEP + offset,
                          final + (ASLEEP + offset - final) * np.exp(-(later - REWAKE) / 100e-9))
    line_later[later < 20e-9] = ASLEEP + 2e-3
    held_later = np.full(later.size, held[-1] + held_gap)
    return (times, line, held), (later, line_later, held_later)


@pytest.mark.parametrize("offset", [3e-3, -3e-3, 6e-3])
@pytest.mark.parametrize("drift", [-0.1, 0.05])
def test_release_figures_known_answer(offset, drift):
    figures = release_figures(*runs(offset, drift), RELEASE, BOOST_END, REWAKE)
    assert figures["line_asleep_v"] == pytest.approx(ASLEEP)
    assert figures["line_awake_mv"] == pytest.approx(2.0)
    assert figures["rewake_offset_mv"] == pytest.approx(1e3 * offset, abs=1e-3)
    assert figures["held_drift_mv"] == pytest.approx(1e3 * drift, rel=1e-3)
    assert figures["held_offset_mv"] == pytest.approx(1e3 * drift, rel=1e-3)
    # the band is taken about the run's last value, not the asymptote
    expected = -100 * np.log(0.5e-3 / abs(offset - 0.3e-3) + np.exp(-4.5))
    assert figures["rewake_settled_ns"] == pytest.approx(expected, abs=0.05)


def test_release_figures_refuse_a_broken_hand_over():
    with pytest.raises(ValueError, match="held"):
        release_figures(*runs(3e-3, -0.1, held_gap=1e-3), RELEASE, BOOST_END, REWAKE)


def test_release_figures_refuse_garbled_runs():
    packet, later = runs(3e-3, -0.1)
    broken = (packet[0], packet[1].copy(), packet[2])
    broken[1][100] = np.nan
    with pytest.raises(ValueError):
        release_figures(broken, later, RELEASE, BOOST_END, REWAKE)
    with pytest.raises(ValueError):
        release_figures((packet[0][:-1], packet[1], packet[2]), later, RELEASE, BOOST_END, REWAKE)
    with pytest.raises(ValueError):
        release_figures(packet, later, RELEASE, BOOST_END, STOP + 1e-9)
