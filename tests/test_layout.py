import re

import pytest

from ventap.array_netlist import COLUMNS, DUMMIES, ROWS, device_sizes, dummy_subckt, netlist, netlist_weights
from ventap.placement import place, row_taps

WEIGHTS = [0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21, 21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0]


def sites(grid, tap):
    return [(row, column) for row, taps in enumerate(grid) for column, t in enumerate(taps) if t == tap]


def test_every_site_holds_one_unit_of_the_right_tap():
    grid = place(WEIGHTS)
    assert len(grid) == ROWS and all(len(row) == COLUMNS for row in grid)
    assert all(isinstance(tap, int) for row in grid for tap in row)
    assert [len(sites(grid, tap)) for tap in range(len(WEIGHTS))] == WEIGHTS


def test_each_tap_centres_on_the_array():
    grid = place(WEIGHTS)
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    for tap, weight in enumerate(WEIGHTS):
        if not weight:
            continue
        units = sites(grid, tap)
        row = sum(r for r, _ in units) / weight - centre[0]
        column = sum(c for _, c in units) / weight - centre[1]
        # a lone unit can only sit half a site off the centre on each axis
        bound = 0.5 if weight < 4 else 0.1
        assert abs(row) <= bound and abs(column) <= bound, (tap, row, column)


def test_quadrants_hold_a_quarter_of_each_tap():
    grid = place(WEIGHTS)
    for tap, weight in enumerate(WEIGHTS):
        counts = [0, 0, 0, 0]
        for row, column in sites(grid, tap):
            counts[2 * (row >= ROWS // 2) + (column >= COLUMNS // 2)] += 1
        assert max(counts) - min(counts) <= 1, (tap, counts)
        assert min(counts) == weight // 4, (tap, counts)


def test_placement_depends_on_the_weights():
    swapped = WEIGHTS[:]
    swapped[5], swapped[6] = swapped[6], swapped[5]
    assert place(swapped) != place(WEIGHTS)


def test_rows_list_their_taps():
    taps = row_taps([[3, 3, 5], [5, 4, 3]])
    assert taps == [[3, 5], [3, 4, 5]]


@pytest.mark.parametrize("weights", [
    WEIGHTS[:-1] + [1],
    [w * 2 for w in WEIGHTS],
    WEIGHTS[:3] + [-1, 4] + WEIGHTS[5:],
    WEIGHTS[:3] + [1.5, 1.5] + WEIGHTS[5:],
    [],
])
def test_garbled_weights_raise(weights):
    with pytest.raises(ValueError):
        place(weights)


def test_netlist_weights_read_back():
    text = netlist(WEIGHTS)
    assert netlist_weights(text) == WEIGHTS
    assert len(re.findall(r"^xdummy\d+ vss ventap_dummy$", text, re.MULTILINE)) == DUMMIES == 60


def test_dummy_has_every_terminal_on_vss():
    devices = re.findall(r"^x\w+ (.*) sg13_lv_nmos", dummy_subckt(), re.MULTILINE)
    assert len(devices) == 4
    assert all(nodes.split() == ["vss"] * 4 for nodes in devices)


def test_device_sizes_follow_the_unit():
    sizes = device_sizes()
    assert sizes["source"] == {"w": "0.9u", "l": "4.3u", "ng": "1"}
    assert sizes["cascode"] == {"w": "3u", "l": "0.35u", "ng": "2"}
    assert sizes["switchp"] == sizes["switchn"] == {"w": "0.5u", "l": "0.13u", "ng": "1"}
