"""Bottom-plate drivers and inverters"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cadris.array.cdac import read_weights  # noqa: E402
from cadris.core import sizes as core_sizes  # noqa: E402
from cadris.files import InputError  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# Rules of the kit (um) that set the grid below
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
CONTACT_TO_GATE = 0.055
DIFF_END = 0.06
ENDCAP = 0.13
POLY_SPACE = 0.21
BAR = 0.27
TAP_HEIGHT = 0.41
RAIL = 0.48
RAIL_TRACK = 0.30
TRACK = 0.30
STRIP_METAL = 0.26
PAD = 0.32
IMPLANT = 0.125
WELL = 0.18
WELL_TO_NDIFF = 0.34
LI_MIN = 0.36
GRID = 0.005

# Placement of the gate contacts, left of the first strip, and the margins of a cell
CONTACT_INSET = 0.45
LEFT_MARGIN = 0.40
RIGHT_MARGIN = 0.40
# From a rail's centre to the bar beside it, so the bar's contact pad clears the rail's metal
RAIL_TO_BAR = 0.405
# From a row to a bar that its other gates must clear (endcap plus poly spacing)
BAR_GAP = ENDCAP + POLY_SPACE
# Between the rows where no bar runs (n-diffusion to the well, well over p-diffusion)
PLAIN_MIDDLE = 0.60
TAP_CLEAR = 0.30

# Met3 lines down the driver column, from the cells' first strip; each lands by a via2 on the met2
# tracks of its net, which must enclose the via by 0.085 um beyond its half width
COLUMN_LINES = {"sample_d": -0.4, "VSS": 0.4, "VREF": 1.35, "ENP": 2.3, "ENN": 3.25, "sample_b": 4.2}
LINE_LANDING = 0.2
COLUMN_INVERTERS = ("enable_p", "enable_n", "delay")
# The sample inverter spans the bootstrap and the channel beside it, where SAMPLE and sample_b reach its tracks
SAMPLE_WIDTH = 21.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spaced(middle, count, pitch):
    """Centres of count cuts at pitch about middle. Only the first is snapped, because a row of a
    finger or cell that is an odd number of grid steps wide has its middle half a step off the grid,
    and cuts snapped one by one would then come a step too close."""
    first = snap(middle - (count - 1) / 2 * pitch)
    return [round(first + index * pitch, 3) for index in range(count)]


class Cell:
    """A cell of one NMOS row above its VSS rail and one PMOS row below its top rail, gates vertical."""

    def __init__(self, layout, name, length, rows, bars, rails, tracks, min_width=0.0):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.name, self.length = name, length
        self.rows, self.bars, self.rails, self.track_slots = rows, bars, rails, tracks
        self.pitch = length + 2 * CONTACT_TO_GATE + CONTACT
        self.ports = {}
        self._place(min_width)
        self._draw()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Geometry
    def _place(self, min_width):
        n, p = self.rows["n"], self.rows["p"]
        self.gates = len(n["gates"])
        if len(p["gates"]) != self.gates or len(n["strips"]) != self.gates + 1 or len(p["strips"]) != self.gates + 1:
            raise InputError(f"{self.name}: rows of unequal length")
        self.strip_x = [snap(index * self.pitch) for index in range(self.gates + 1)]
        self.contact_x = snap(-CONTACT_INSET)
        self.left = snap(self.contact_x - LEFT_MARGIN)
        self.right = snap(max(self.strip_x[-1] + CONTACT / 2 + CONTACT_TO_GATE + 0.04 + RIGHT_MARGIN, self.left + min_width))

        # Bottom up: VSS rail, bar, NMOS row, middle, PMOS row, bar, top rail
        y = TAP_HEIGHT / 2 + TAP_CLEAR
        self.bar_y = {}
        if "bottom" in self.bars:
            self.bar_y["bottom"] = snap(RAIL_TO_BAR + BAR / 2)
            y = RAIL_TO_BAR + BAR + BAR_GAP
        self.n_low = snap(y)
        self.n_high = snap(self.n_low + n["finger"])
        if "middle" in self.bars:
            self.bar_y["middle"] = snap(self.n_high + BAR_GAP + BAR / 2)
            self.p_low = snap(self.n_high + 2 * BAR_GAP + BAR)
        else:
            self.p_low = snap(self.n_high + PLAIN_MIDDLE)
        self.p_high = snap(self.p_low + p["finger"])
        if "top" in self.bars:
            self.bar_y["top"] = snap(self.p_high + BAR_GAP + BAR / 2)
            self.height = snap(self.p_high + BAR_GAP + BAR + RAIL_TO_BAR)
        else:
            self.height = snap(self.p_high + TAP_HEIGHT / 2 + TAP_CLEAR)
        self.slot_y = {"bottom_rail": 0.0, "top_rail": self.height, "n_row": snap((self.n_low + self.n_high) / 2),
                       "p_row": snap((self.p_low + self.p_high) / 2), **{f"{side}_bar": y for side, y in self.bar_y.items()}}

    def contacts(self, low, high):
        """Centres of a column of diffusion contacts between low and high."""
        count = max(1, int((high - low - 2 * DIFF_END - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        return spaced((low + high) / 2, count, CONTACT_PITCH)

    # Drawing
    def _draw(self):
        for side in ("n", "p"):
            self._row(side)
        for side, y in self.bar_y.items():
            self._bar(side, y)
        self._rails()
        self._tracks()
        self._wells()

    def _row(self, side):
        row = self.rows[side]
        low, high = (self.n_low, self.n_high) if side == "n" else (self.p_low, self.p_high)
        first, last = self.strip_x[0], self.strip_x[-1]
        edge = CONTACT / 2 + CONTACT_TO_GATE + 0.04
        self.box("diff", first - edge, low, last + edge, high)
        self.box("nsdm" if side == "n" else "psdm", first - edge - IMPLANT, low - IMPLANT, last + edge + IMPLANT, high + IMPLANT)

        # Gates, out to their bar or to an endcap
        for index, (net, bar) in enumerate(row["gates"]):
            x = (self.strip_x[index] + self.strip_x[index + 1]) / 2
            bottom, top = low - ENDCAP, high + ENDCAP
            if bar in self.bar_y:
                y = self.bar_y[bar]
                bottom, top = min(bottom, y - BAR / 2), max(top, y + BAR / 2)
            self.box("poly", x - self.length / 2, bottom, x + self.length / 2, top)

        # Strips: contacts, local interconnect and metal
        ys = self.contacts(low, high)
        for index, net in enumerate(row["strips"]):
            x = self.strip_x[index]
            for y in ys:
                self.square("licon", x, y, CONTACT)
            li_low = min(ys[0] - CONTACT / 2 - 0.08, (ys[0] + ys[-1]) / 2 - LI_MIN / 2)
            li_high = max(ys[-1] + CONTACT / 2 + 0.08, (ys[0] + ys[-1]) / 2 + LI_MIN / 2)
            self.box("li", x - CONTACT / 2, li_low, x + CONTACT / 2, li_high)
            count = max(1, int((li_high - li_low - CONTACT) / MCON_PITCH + 1e-9) + 1)
            mcons = spaced((li_low + li_high) / 2, count, MCON_PITCH)
            for y in mcons:
                self.square("mcon", x, y, CONTACT)
            metal_low, metal_high = min(mcons) - CONTACT / 2 - 0.06, max(mcons) + CONTACT / 2 + 0.06
            metal_low, metal_high = min(metal_low, low), max(metal_high, high)
            if net == self.rails[side]:
                if side == "n":
                    metal_low = 0.0
                else:
                    metal_high = self.height
            elif net in self.rows["n" if side == "p" else "p"]["strips"] and self.rows["n"]["strips"][index] == self.rows["p"]["strips"][index]:
                # A net on both rows runs straight from one strip to the other
                if side == "n":
                    metal_high = max(metal_high, self.p_low + 0.2)
                else:
                    metal_low = min(metal_low, self.n_high - 0.2)
            self.box("met1", x - STRIP_METAL / 2, metal_low, x + STRIP_METAL / 2, metal_high)

    def _bar(self, side, y):
        """A poly bar joining the gates of one net, contacted at its left end."""
        gates = [(index, row) for row in ("n", "p") for index, (net, bar) in enumerate(self.rows[row]["gates"]) if bar == side]
        right = max((self.strip_x[index] + self.strip_x[index + 1]) / 2 + self.length / 2 for index, _ in gates)
        x = self.contact_x
        self.box("poly", x - CONTACT / 2 - 0.08, y - BAR / 2, right, y + BAR / 2)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, CONTACT + 0.2)
        self.box("li", x - CONTACT / 2 - 0.08, y - 0.115, x + CONTACT / 2 + 0.08, y + 0.115)
        self.square("mcon", x, y, CONTACT)
        self.square("met1", x, y, PAD)
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, PAD)

    def _rails(self):
        for y, tap, implant in ((0.0, "tap", "psdm"), (self.height, "tap", "nsdm")):
            self.box("met1", self.left, y - RAIL / 2, self.right, y + RAIL / 2)
            self.box("met2", self.left, y - RAIL_TRACK / 2, self.right, y + RAIL_TRACK / 2)
            low, high = self.left + 0.1, self.right - 0.1
            self.box(tap, low, y - TAP_HEIGHT / 2, high, y + TAP_HEIGHT / 2)
            self.box(implant, low - IMPLANT, y - TAP_HEIGHT / 2 - IMPLANT, high + IMPLANT, y + TAP_HEIGHT / 2 + IMPLANT)
            count = int((high - low - 0.24 - CONTACT) / CONTACT_PITCH) + 1
            xs = spaced((low + high) / 2, count, CONTACT_PITCH)
            for x in xs:
                self.square("licon", x, y, CONTACT)
            self.box("li", xs[0] - CONTACT / 2 - 0.08, y - CONTACT / 2, xs[-1] + CONTACT / 2 + 0.08, y + CONTACT / 2)
            count = int((high - low - 0.24 - CONTACT) / (2 * MCON_PITCH)) + 1
            for x in spaced((low + high) / 2, count, 2 * MCON_PITCH):
                self.square("mcon", x, y, CONTACT)
                self.square("via1", x, y, 0.15)

    def _tracks(self):
        """Metal-2 tracks: each net's slot and reach ("full", "left" to the cell's edge, "right", or "strips")."""
        for net, (slot, reach) in self.track_slots.items():
            y = self.slot_y[slot]
            xs = [self.strip_x[index] for side in ("n", "p") for index, strip in enumerate(self.rows[side]["strips"])
                  if strip == net and self._row_of_slot(slot, side)]
            for x in xs:
                self.square("via1", x, y, 0.15)
            if slot.endswith("_bar") and any(gate == (net, slot[:-4]) for side in ("n", "p") for gate in self.rows[side]["gates"]):
                xs.append(self.contact_x)
            if not xs:
                raise InputError(f"{self.name}: track {net} at {slot} touches nothing")
            low, high = min(xs) - 0.16, max(xs) + 0.16
            if reach in ("full", "left"):
                low = self.left
            if reach in ("full", "right"):
                high = self.right
            self.box("met2", low, y - TRACK / 2, high, y + TRACK / 2)
            self.ports[net] = {"layer": "met2", "box": [snap(low), snap(y - TRACK / 2), snap(high), snap(y + TRACK / 2)]}

    def _row_of_slot(self, slot, side):
        if slot == "n_row":
            return side == "n"
        if slot == "p_row":
            return side == "p"
        return slot == "middle_bar"

    def _wells(self):
        first, last = self.strip_x[0], self.strip_x[-1]
        self.box("nwell", self.left + 0.1 - WELL, self.p_low - WELL, self.right - 0.1 + WELL, self.height + TAP_HEIGHT / 2 + WELL)
        if self.n_high + WELL_TO_NDIFF > self.p_low - WELL + 1e-9:
            raise InputError(f"{self.name}: the well comes within {WELL_TO_NDIFF} um of the n-diffusion")
        self.ports["VSS"] = {"layer": "met2", "box": [self.left, -RAIL_TRACK / 2, self.right, RAIL_TRACK / 2]}
        self.ports[self.rails["p"]] = {"layer": "met2", "box": [self.left, snap(self.height - RAIL_TRACK / 2), self.right,
                                                               snap(self.height + RAIL_TRACK / 2)]}
        self.outline = [self.left, 0.0, self.right, self.height]


def pattern(nf):
    """Gates and strips of a stack of two devices of nf fingers each, control at the rail: rail, M,
    out, M, rail, ... with gates D E E D D E ..."""
    gates = ["D" if index % 4 in (0, 3) else "E" for index in range(2 * nf)]
    strips = ["rail" if index % 4 == 0 else ("out" if index % 4 == 2 else "mid") for index in range(2 * nf + 1)]
    return gates, strips


def finger(size):
    return size["w"] / size["nf"]


def driver(layout, kind, pair, width):
    gates, strips = pattern(pair["p"]["nf"])
    names = {"rail": None, "mid": None, "out": "OUT"}
    rows = {}
    for side, rail, mid, enable, bar in (("n", "VSS", "mn", "ENN", "bottom"), ("p", "VREF", "mp", "ENP", "top")):
        names.update(rail=rail, mid=mid)
        rows[side] = {"finger": finger(pair[side]),
                      "gates": [("D", "middle") if gate == "D" else (enable, bar) for gate in gates],
                      "strips": [names[strip] for strip in strips]}
    tracks = {"D": ("middle_bar", "left"), "OUT": ("middle_bar", "right"), "ENN": ("bottom_bar", "full"),
              "ENP": ("top_bar", "full"), "mn": ("n_row", "strips"), "mp": ("p_row", "strips")}
    return Cell(layout, f"sar_driver_{kind}", pair["p"]["l"], rows, ("bottom", "middle", "top"),
                {"n": "VSS", "p": "VREF"}, tracks, width)


def inverter(layout, name, pair, supply, width=0.0):
    nf = pair["p"]["nf"]
    strips = ["rail" if index % 2 == 0 else "Y" for index in range(nf + 1)]
    rows = {side: {"finger": finger(pair[side]), "gates": [("A", "middle")] * nf,
                   "strips": [rail if strip == "rail" else "Y" for strip in strips]}
            for side, rail in (("n", "VSS"), ("p", supply))}
    return Cell(layout, f"sar_inverter_{name}", pair["p"]["l"], rows, ("middle",), {"n": "VSS", "p": supply},
                {"A": ("middle_bar", "full"), "Y": ("p_row", "full")}, width)


def column_width(sizes):
    """Width of every cell in the driver column: the widest cell's, and at least what lands the
    column's lines on the tracks, however narrow the drivers are."""
    probe = db.Layout()
    drawn = [driver(probe, kind, pair, 0.0) for kind, pair in sizes["drivers"].items()]
    drawn += [inverter(probe, name, sizes["inverters"][name], "VREF") for name in COLUMN_INVERTERS]
    left = min(cell.left for cell in drawn)
    if min(COLUMN_LINES.values()) - LINE_LANDING < left:
        raise InputError(f"the column's lines start left of the cells' edge at {left:g} um")
    right = max([cell.right for cell in drawn] + [max(COLUMN_LINES.values()) + LINE_LANDING])
    return snap(right - left)


def build(sizes_path, weights_path):
    data, _unit = read_weights(weights_path)
    sizes = core_sizes.load(sizes_path, data)
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    # Every cell of the driver column has one width, so the column's lines cross them all
    width = column_width(sizes)
    for kind, pair in sizes["drivers"].items():
        cells[f"sar_driver_{kind}"] = driver(layout, kind, pair, width)
    for name in COLUMN_INVERTERS:
        cells[f"sar_inverter_{name}"] = inverter(layout, name, sizes["inverters"][name], "VREF", width)
    cells["sar_inverter_sample"] = inverter(layout, "sample", sizes["inverters"]["sample"], "VDD", SAMPLE_WIDTH)
    return layout, cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the drivers and inverters of sar_core from their sizes file.")
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "drivers.sizes.json"))
    parser.add_argument("--weights", default=str(ROOT / "build" / "w10.json"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "drivers.gds"))
    args = parser.parse_args(argv)
    try:
        layout, cells = build(args.sizes, args.weights)
    except InputError as error:
        print(f"layout/drivers.py: {error}", file=sys.stderr)
        return 2

    # Write the GDS and the cells' outlines and tracks under temporary names, then rename both
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    record = {"source": "layout/drivers.py", "sizes": args.sizes, "column_lines": COLUMN_LINES,
              "cells": {name: {"outline": cell.outline, "ports": cell.ports} for name, cell in cells.items()}}
    part_gds, part_json = gds.with_name(f".part.{gds.name}"), gds.with_name(f".part.{gds.stem}.json")
    layout.write(str(part_gds))
    part_json.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(part_json, gds.with_suffix(".json"))
    os.replace(part_gds, gds)
    for name, cell in cells.items():
        print(f"  {name}: {cell.right - cell.left:.2f} um x {cell.height:.2f} um")
    print(f"layout/drivers.py: wrote {gds} and {gds.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
