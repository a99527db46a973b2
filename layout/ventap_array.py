"""Unit current array of Ventap, drawn with klayout.db on IHP SG13G2.

Run as $PYTHON_EXE layout/ventap_array.py OUT.gds with KLAYOUT_PATH set to
the kit's klayout folder. Dimensions are in um.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ventap import TAPS  # noqa: E402
from ventap.array_netlist import COLUMNS, ROWS, device_sizes, netlist_weights  # noqa: E402
from ventap.placement import place, row_taps  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m2pin": (10, 2), "m3pin": (30, 2), "m1text": (8, 25),
}

# kit PCell geometry: contact stripe 0.07 to 0.23 in from a diffusion edge,
# gate 0.34 in, 0.18 poly end cap
STRIPE = (0.07, 0.23)
GATE_IN = 0.34
ENDCAP = 0.18

VIA = 0.19
TRACK_PITCH = 0.42
M2_PITCH = 0.6
PROBE_TAP = 11


def um(text):
    return float(text.rstrip("u"))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, cell, layer, x, y):
        half = VIA / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def place(self, parent, child, x, y):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def label(self, cell, layer, name, x1, y1, x2, y2):
        self.box(cell, layer, x1, y1, x2, y2)
        cell.shapes(self.layers[layer]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def stripe_x(finger, length):
    """Left edge of the contact stripe before gate finger (finger = ng for the last)."""
    return finger * (length + 2 * GATE_IN - 0.3) + STRIPE[0]


class Unit:
    """Geometry of one unit site, shared by the active unit and the dummy."""

    def __init__(self, drawing, sizes, tracks):
        self.d = drawing
        source, cascode, switch = sizes["source"], sizes["cascode"], sizes["switchp"]
        if cascode["ng"] != "2" or source["ng"] != "1" or switch["ng"] != "1":
            raise ValueError("the unit floorplan is drawn for a 2-finger cascode and 1-finger others")
        if sizes["switchn"] != switch:
            raise ValueError("both switches must have the same size")
        self.cells = {}
        for name in ("source", "cascode", "switchp"):
            params = dict(sizes[name])
            self.cells[name] = drawing.layout.create_cell("nmos", "SG13_dev", params)

        self.source_w, self.source_l = um(source["w"]), um(source["l"])
        self.cascode_w, self.cascode_l = um(cascode["w"]) / 2, um(cascode["l"])
        self.switch_w, self.switch_l = um(switch["w"]), um(switch["l"])

        # vss rail and substrate ties
        self.rail = (0.0, 0.44)
        self.source_x, self.source_y = 0.5, 1.0
        source_box = self.cells["source"].dbbox()
        self.source_right = self.source_x + source_box.right

        # gate line: a poly bar above the source gate, contacted along its length
        self.bar = (self.source_y + self.source_w + ENDCAP, self.source_y + self.source_w + ENDCAP + 0.31)
        self.bar_mid = sum(self.bar) / 2
        self.vb_rail = (self.bar_mid - 0.14, self.bar_mid + 0.14)

        # cascode above the gate line, its two sources joined by a strap below it
        self.strap = (self.vb_rail[1] + 0.2, self.vb_rail[1] + 0.44)
        self.cascode_x, self.cascode_y = 0.5, self.strap[1] + ENDCAP
        cascode_box = self.cells["cascode"].dbbox()
        self.cascode_right = self.cascode_x + cascode_box.right
        self.cascode_top = self.cascode_y + self.cascode_w

        # switches right of the cascode, gates contacted below them
        switch_box = self.cells["switchp"].dbbox()
        self.switch_width = switch_box.right
        self.switchp_x = self.cascode_right + 0.29
        self.switchn_x = self.switchp_x + self.switch_width + 0.48
        self.switch_y = self.cascode_y + 0.4
        self.gate_pad = (self.vb_rail[1] + 0.24, self.vb_rail[1] + 0.54)
        self.common_x = (self.switchp_x + self.switch_width - STRIPE[1] + self.switchn_x + STRIPE[1]) / 2

        # vertical metal2 columns
        self.x_outp = self.switchp_x + sum(STRIPE) / 2
        self.x_sp = self.x_outp + M2_PITCH
        self.x_sn = self.x_sp + M2_PITCH
        self.x_outn = self.switchn_x + self.switch_width - sum(STRIPE) / 2
        if abs(self.x_outn - (self.x_sn + M2_PITCH)) > 0.005:
            raise ValueError("switch drains are off the metal2 columns")
        # vss columns flank the two outputs alike, and vb runs outside them:
        # a gate line beside one output alone coupled 170 fF to outn and
        # 18 fF to outp, which the 96 units on that side multiplied
        self.x_tail = self.source_x + sum(STRIPE) / 2
        self.x_vss = (self.x_outp - M2_PITCH, self.x_outn + M2_PITCH)
        self.x_vb = self.x_vss[0] - M2_PITCH
        if self.x_vb - self.x_tail < 0.6:
            raise ValueError("gate-line column runs into the tail hop")
        self.width = round(max(self.x_vss[1] + 1.1, self.source_right + 0.4), 2)

        # common node route over the cascode
        self.route = (self.cascode_top + 0.21, self.cascode_top + 0.41)
        self.drain_via_y = self.switch_y + self.switch_w / 2
        self.gate_via_y = sum(self.gate_pad) / 2 - 0.01

        # data tracks: sp on metal3 and sn on metal4, interleaved
        self.track_base = 0.35
        self.height = round(max(self.route[1] + 0.3, self.track_base + tracks * 2 * TRACK_PITCH), 2)

    def sp_track(self, index):
        return self.track_base + 2 * index * TRACK_PITCH

    def sn_track(self, index):
        return self.track_base + (2 * index + 1) * TRACK_PITCH

    def draw(self, cell, dummy):
        d, w = self.d, self.width
        for name, x, y in (("source", self.source_x, self.source_y), ("cascode", self.cascode_x, self.cascode_y),
                           ("switchp", self.switchp_x, self.switch_y), ("switchp", self.switchn_x, self.switch_y)):
            d.place(cell, self.cells[name], x, y)

        # substrate ties under the vss rail; pSD runs on through the row
        d.box(cell, "m1", 0, self.rail[0], w, self.rail[1])
        d.box(cell, "activ", 0.15, 0.07, w - 0.15, 0.37)
        d.box(cell, "psd", 0, 0.04, w, 0.40)
        x = 0.3
        while x + 0.16 <= w - 0.22:
            d.box(cell, "cont", x, 0.14, x + 0.16, 0.30)
            x += 0.6
        for x in self.x_vss:
            d.via(cell, "via1", x, sum(self.rail) / 2)

        # source: left diffusion is the tail, right diffusion goes to vss
        sx, sy = self.source_x, self.source_y
        tail_left = sx + STRIPE[0]
        vss_left = self.source_right - STRIPE[1]
        d.box(cell, "m1", vss_left, self.rail[1] - 0.1, vss_left + 0.16, sy)

        # poly bar joining the source gate and both cascode gates
        gate_left, gate_right = sx + GATE_IN, self.source_right - GATE_IN
        d.box(cell, "poly", gate_left, self.bar[0], gate_right, self.bar[1])
        fingers = [self.cascode_x + GATE_IN + k * (self.cascode_l + 2 * GATE_IN - 0.3) for k in range(2)]
        for left in fingers:
            d.box(cell, "poly", left, self.bar[1] - 0.05, left + self.cascode_l, self.cascode_y - ENDCAP + 0.01)
        x = gate_left + 0.16
        while x + 0.16 <= gate_right - 0.07:
            d.box(cell, "cont", x, self.bar_mid - 0.08, x + 0.16, self.bar_mid + 0.08)
            x += 0.6
        if dummy:
            d.box(cell, "m1", 0.3, self.vb_rail[0], w - 0.3, self.vb_rail[1])
        else:
            d.box(cell, "m1", 0, self.vb_rail[0], w, self.vb_rail[1])
            d.via(cell, "via1", self.x_vb, self.bar_mid)

        # cascode: outer diffusions are the tail, the middle one the common node
        cx, cy = self.cascode_x, self.cascode_y
        outer = [cx + stripe_x(0, self.cascode_l), cx + stripe_x(2, self.cascode_l)]
        middle = cx + stripe_x(1, self.cascode_l)
        d.box(cell, "m1", cx, self.strap[0], self.cascode_right, self.strap[1])
        for left in outer:
            d.box(cell, "m1", left, self.strap[0], left + 0.16, cy + 0.1)
        d.box(cell, "m1", middle, self.cascode_top - 0.1, middle + 0.16, self.route[1])
        d.box(cell, "m1", middle, self.route[0], self.common_x + 0.08, self.route[1])

        # switches: drains outside, sources (common node) facing each other
        px, nx, y0 = self.switchp_x, self.switchn_x, self.switch_y
        source_p = px + self.switch_width - STRIPE[1]
        source_n = nx + STRIPE[0]
        d.box(cell, "m1", source_p, y0, source_n + 0.16, y0 + self.switch_w)
        common_x = self.common_x
        d.box(cell, "m1", common_x - 0.08, y0 + self.switch_w - 0.05, common_x + 0.08, self.route[1])

        for gate_x in (px + GATE_IN, nx + GATE_IN):
            pad_left = gate_x + self.switch_l / 2 - 0.15
            d.box(cell, "poly", pad_left, self.gate_pad[0], pad_left + 0.3, self.gate_pad[1])
            d.box(cell, "poly", gate_x, self.gate_pad[1] - 0.05, gate_x + self.switch_l, y0 - ENDCAP + 0.01)
            d.box(cell, "cont", pad_left + 0.07, self.gate_pad[0] + 0.07, pad_left + 0.23, self.gate_pad[0] + 0.23)
        pad_p = px + GATE_IN + self.switch_l / 2 - 0.15
        pad_n = nx + GATE_IN + self.switch_l / 2 - 0.15
        m1_pad = (self.gate_pad[0], self.gate_pad[1] - 0.02)

        drain_p = px + STRIPE[0]
        drain_n = nx + self.switch_width - STRIPE[1]
        if dummy:
            # every node of a dummy is tied to vss through the gate-line rail
            d.box(cell, "m1", tail_left, sy + self.source_w - 0.1, tail_left + 0.16, self.vb_rail[0] + 0.05)
            d.box(cell, "m1", vss_left, sy + self.source_w - 0.1, vss_left + 0.16, self.vb_rail[0] + 0.05)
            d.box(cell, "m1", tail_left, self.vb_rail[1] - 0.05, tail_left + 0.16, self.strap[0] + 0.05)
            d.box(cell, "m1", drain_p - 0.02, m1_pad[0], drain_n + 0.18, m1_pad[1])
            d.box(cell, "m1", common_x - 0.08, self.vb_rail[1] - 0.05, common_x + 0.08, y0 + 0.05)
            for left in (drain_p, drain_n):
                d.box(cell, "m1", left, m1_pad[1] - 0.05, left + 0.16, y0 + 0.1)
            return

        # tail hop over the gate-line rail on metal2
        tail_via = sy + self.source_w / 2
        strap_via = sum(self.strap) / 2
        d.box(cell, "m1", self.x_tail - 0.105, tail_via - 0.145, self.x_tail + 0.105, tail_via + 0.145)
        d.via(cell, "via1", self.x_tail, tail_via)
        d.via(cell, "via1", self.x_tail, strap_via)
        d.box(cell, "m2", self.x_tail - 0.1, tail_via - 0.15, self.x_tail + 0.1, strap_via + 0.15)

        # gate pads to the data straps, drains to the output columns
        d.box(cell, "m1", pad_p, m1_pad[0], self.x_sp + 0.155, m1_pad[1])
        d.box(cell, "m1", self.x_sn - 0.155, m1_pad[0], pad_n + 0.3, m1_pad[1])
        d.via(cell, "via1", self.x_sp, self.gate_via_y)
        d.via(cell, "via1", self.x_sn, self.gate_via_y)
        for x in (self.x_outp, self.x_outn):
            d.box(cell, "m1", x - 0.105, self.drain_via_y - 0.15, x + 0.105, self.drain_via_y + 0.15)
            d.via(cell, "via1", x, self.drain_via_y)


def build(path):
    # the weights come from the committed schematic, which a unit test holds
    # equal to its generator, so that the drawing and LVS's reference agree
    weights = netlist_weights((ROOT / "cells" / "ventap_array.spice").read_text())
    grid = place(weights)
    taps_by_row = row_taps(grid)
    tracks = max(len(t) for t in taps_by_row)

    d = Drawing()
    unit = Unit(d, device_sizes(), tracks)
    active = d.layout.create_cell("ventap_unit")
    dummy = d.layout.create_cell("ventap_dummy")
    unit.draw(active, dummy=False)
    unit.draw(dummy, dummy=True)
    top = d.layout.create_cell("ventap_array")

    w, h = unit.width, unit.height
    sites_x, sites_y = COLUMNS + 2, ROWS + 2
    for row in range(sites_y):
        for column in range(sites_x):
            edge = row in (0, sites_y - 1) or column in (0, sites_x - 1)
            d.place(top, dummy if edge else active, column * w, row * h)

    # vss and vb grids: metal1 rails in each row, metal2 columns
    for column in range(sites_x):
        for x_off in unit.x_vss:
            x = column * w + x_off
            d.box(top, "m2", x - 0.1, 0.05, x + 0.1, (sites_y - 1) * h + 0.39)
    for column in range(1, sites_x - 1):
        x = column * w + unit.x_vb
        d.box(top, "m2", x - 0.1, h + unit.bar_mid - 0.15, x + 0.1, ROWS * h + unit.bar_mid + 0.15)

    # outputs: outp columns rise to a bus above, outn columns fall to one below,
    # the bus heights chosen so that both trees have the same length
    top_bus = sites_y * h + 1.0
    rise = top_bus - (h + unit.drain_via_y)
    bottom_bus = ROWS * h + unit.drain_via_y - rise
    left = w + unit.x_outp - 0.2
    right = COLUMNS * w + unit.x_outn + 0.2
    for y, x_off, net in ((top_bus, unit.x_outp, "outp"), (bottom_bus, unit.x_outn, "outn")):
        d.box(top, "m3", left, y - 0.25, right, y + 0.25)
        for column in range(1, sites_x - 1):
            x = column * w + x_off
            start = h + unit.drain_via_y if net == "outp" else ROWS * h + unit.drain_via_y
            d.box(top, "m2", x - 0.1, min(start, y) - 0.15, x + 0.1, max(start, y) + 0.15)
            d.via(top, "via2", x, y)
        middle = (left + right) / 2
        d.label(top, "m3pin", net, middle - 0.25, y - 0.25, middle + 0.25, y + 0.25)

    # data trunks: sp on the left, sn on the right, ports at the bottom
    port_y = bottom_bus - 2.0
    trunk_x = {}
    for tap in range(TAPS):
        trunk_x[("sp", tap)] = -1.0 - (TAPS - 1 - tap) * M2_PITCH
        trunk_x[("sn", tap)] = sites_x * w + 1.0 + tap * M2_PITCH
    highest = {tap: max((r for r, taps in enumerate(taps_by_row) if tap in taps), default=None)
               for tap in range(TAPS)}
    for (net, tap), x in trunk_x.items():
        row = highest[tap]
        track = unit.sp_track if net == "sp" else unit.sn_track
        top_y = port_y + 1.0 if row is None else (row + 1) * h + track(taps_by_row[row].index(tap)) + 0.15
        d.box(top, "m2", x - 0.1, port_y, x + 0.1, top_y)
        d.label(top, "m2pin", f"{net}{tap}", x - 0.1, port_y, x + 0.1, port_y + 0.4)

    # data tracks along each row and straps down to the switch gates
    for row, taps in enumerate(taps_by_row):
        y0 = (row + 1) * h
        for index, tap in enumerate(taps):
            columns = [c + 1 for c, t in enumerate(grid[row]) if t == tap]
            y_sp, y_sn = y0 + unit.sp_track(index), y0 + unit.sn_track(index)

            # track ends reach 0.15 past their end vias for the via end caps (Mn.c1)
            x_trunk = trunk_x[("sp", tap)]
            d.box(top, "m3", x_trunk - 0.15, y_sp - 0.1, max(columns) * w + unit.x_sp + 0.15, y_sp + 0.1)
            d.via(top, "via2", x_trunk, y_sp)

            x_trunk = trunk_x[("sn", tap)]
            d.box(top, "m4", min(columns) * w + unit.x_sn - 0.15, y_sn - 0.1, x_trunk + 0.15, y_sn + 0.1)
            d.box(top, "m3", x_trunk - 0.375, y_sn - 0.1, x_trunk + 0.375, y_sn + 0.1)
            d.via(top, "via3", x_trunk, y_sn)
            d.via(top, "via2", x_trunk, y_sn)

            for column in columns:
                for x_off, y_track, upper in ((unit.x_sp, y_sp, False), (unit.x_sn, y_sn, True)):
                    x = column * w + x_off
                    y_gate = y0 + unit.gate_via_y
                    low, high = min(y_gate, y_track) - 0.15, max(y_gate, y_track) + 0.15
                    if high - low < 0.75:
                        high = low + 0.75
                    d.box(top, "m2", x - 0.1, low, x + 0.1, high)
                    d.via(top, "via2", x, y_track)
                    if upper:
                        d.box(top, "m3", x - 0.375, y_track - 0.1, x + 0.375, y_track + 0.1)
                        d.via(top, "via3", x, y_track)

    # probe: common-source node of the first tap-11 unit, named for the benches
    row, column = min((r, c) for r, taps in enumerate(grid) for c, t in enumerate(taps) if t == PROBE_TAP)
    x = (column + 1) * w + unit.common_x
    y = (row + 1) * h + sum(unit.route) / 2
    top.shapes(d.layers["m1text"]).insert(db.DText(f"cs{PROBE_TAP}", db.DTrans(x, y)))

    # vb and vss ports on metal2 stubs below the array
    middle_column = sites_x // 2
    x = middle_column * w + unit.x_vb
    d.box(top, "m2", x - 0.1, port_y, x + 0.1, h + unit.bar_mid)
    d.label(top, "m2pin", "vb", x - 0.1, port_y, x + 0.1, port_y + 0.4)
    x = unit.x_vss[1]
    d.box(top, "m2", x - 0.1, port_y, x + 0.1, 0.3)
    d.label(top, "m2pin", "vss", x - 0.1, port_y, x + 0.1, port_y + 0.4)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(path))
    return top.dbbox()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ventap_array.py OUT.gds")
    box = build(sys.argv[1])
    print(f"ventap_array: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
