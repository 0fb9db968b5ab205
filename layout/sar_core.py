"""Assembly of sar_core"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cadris.array.cdac import read_weights  # noqa: E402
from cadris.core import netlist as core_netlist  # noqa: E402
from cadris.core import sizes as core_sizes  # noqa: E402
from cadris.files import InputError  # noqa: E402

LAYERS = {"met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
PIN, TEXT = 16, 5
METALS = ["met1", "met2", "met3", "met4", "met5"]
VIAS = {"met1": ("via1", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20), "met4": ("via4", 0.80)}
# Square pads of a via stack on each metal: enclosures, minimum areas and met5's width
PADS = {"met1": 0.32, "met2": 0.40, "met3": 0.50, "met4": 0.50, "met5": 1.6}
PAD_UNDER_VIA4 = 1.20
GRID = 0.005

# Left column: drivers, spines and the channel of their outputs
CHANNEL_PITCH = 0.64
CHANNEL_WIRE = 0.34
CHANNEL_TO_PINS = 1.0
COLUMN_TO_CHANNEL = 0.8
# A via2 lands this far inside its met2 track's ends
LANDING = 0.185
BAND_CLEARANCE = 0.5
SPINES = ("VSS", "VREF", "ENP", "ENN")

# Right column: comparator between the two top-plate routes, a switch above and below it
ARRAY_TO_ROUTE = 1.3
ROUTE_TO_COMPARATOR = 2.0
TOP_ROUTE = 0.6
SWITCH_GAP = 2.2
CONTROL_PITCH = 3.2
SUPPLY_WIRE = 1.2
SUPPLY_PITCH = 2.0

# Top crossing: a VSS strap on met4 between the top-plate bus and the sample_b wire
STRAP_LOW = 1.3
STRAP = 2.0
SAMPLE_B_ABOVE = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Top:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.labels = []

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on every metal between."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for index, metal in enumerate(levels):
            size = PADS[metal]
            if metal == "met4" and "met5" in levels:
                size = PAD_UNDER_VIA4
            self.square(metal, x, y, size)
            if index < len(levels) - 1:
                via, cut = VIAS[metal]
                self.square(via, x, y, cut)

    def label(self, layer, name, x1, y1, x2, y2, port=True):
        """A text on the metal at the box's centre, and a pin shape over the box for a port."""
        number, _kind = LAYERS[layer]
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if port:
            self.cell.shapes(self.layout.layer(number, PIN)).insert(box)
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
        self.labels.append(name)

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def moved(trans, box):
    """A cell's box [x1, y1, x2, y2] where the instance puts it."""
    placed = trans * db.DBox(*box)
    return [placed.left, placed.bottom, placed.right, placed.top]


def middle(box):
    return (box[1] + box[3]) / 2


def texts(layout, cell):
    """{text: (layer, x, y)} of a cell's own labels."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = ((info.layer, info.datatype), shape.text.trans.disp.x * layout.dbu,
                                            shape.text.trans.disp.y * layout.dbu)
    return found


def read_cell(layout, path, name):
    if not Path(path).is_file():
        raise InputError(f"{path}: no such layout (make layout cdac drivers)")
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    return cell


def build(args):
    data, _unit = read_weights(args.weights)
    core_sizes.load(args.sizes, data)
    kinds = core_sizes.kind_of(data)
    layout = db.Layout()
    layout.dbu = 0.001
    cdac = read_cell(layout, args.cdac, "cdac")
    comparator = read_cell(layout, args.comparator, "comparator")
    drivers_gds = Path(args.drivers)
    read_cell(layout, drivers_gds, "sar_switch")
    try:
        record = json.loads(drivers_gds.with_suffix(".json").read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise InputError(f"{drivers_gds.with_suffix('.json')}: can't read the cells' outlines ({error})") from None
    try:
        outlines, lines = record["cells"], record["column_lines"]
    except (KeyError, TypeError):
        raise InputError(f"{drivers_gds.with_suffix('.json')}: no cells or column lines; rerun layout/drivers.py") from None
    top = Top(layout, "sar_core")

    # Array at its own origin; its pins give the buses
    top.place(cdac, db.DTrans())
    array = cdac.dbbox()
    pins = texts(layout, cdac)
    missing = [name for name in core_netlist.ports(data)[:len(kinds)] + ["TOPP", "TOPN"] if name not in pins]
    if missing:
        raise InputError(f"{args.cdac}: no pin {missing[0]}")
    pin_left = array.left
    pin_right = pin_left + 0.8

    bottom_ports = core_sizes.bottom_ports(data)
    sides = {side: [name for name in bottom_ports if name[1] == side] for side in "PN"}
    band_top = max(pins[name][2] for name in sides["P"]) + 0.2
    band_bottom = min(pins[name][2] for name in sides["N"]) - 0.2

    # Driver column: the enable_p inverter, the P drivers from the array's inner bus outward, the N drivers
    # in the reverse order, then the enable_n and delay inverters on top, each cell mirrored against the
    # one below
    order = (["sar_inverter_enable_p"] + [f"sar_driver_{kinds[name]}" for name in sides["P"]]
             + [f"sar_driver_{kinds[name]}" for name in reversed(sides["N"])]
             + ["sar_inverter_enable_n", "sar_inverter_delay"])
    ports_in_order = [None] + sides["P"] + list(reversed(sides["N"])) + [None, None]
    channel_right = pin_left - CHANNEL_TO_PINS
    tracks = {name: channel_right - CHANNEL_PITCH * index for index, name in enumerate(sides["P"])}
    tracks.update({name: channel_right - CHANNEL_PITCH * index for index, name in enumerate(sides["N"])})
    channel_left = min(tracks.values()) - CHANNEL_WIRE / 2
    first = outlines[order[0]]
    column_right = channel_left - COLUMN_TO_CHANNEL
    column_x = column_right - first["outline"][2]
    column_left = column_x + first["outline"][0]

    # Start the first P driver so that its output clears the P buses
    first_driver = outlines[order[1]]
    out_low = first_driver["ports"]["OUT"]["box"][1]
    y = band_top + BAND_CLEARANCE - out_low - first["outline"][3]
    placed = []
    for index, (name, port) in enumerate(zip(order, ports_in_order)):
        cell = layout.cell(name)
        height = outlines[name]["outline"][3]
        trans = db.DTrans(column_x, y) if index % 2 else db.DTrans(db.DTrans.M0, db.DVector(column_x, y + height))
        top.place(cell, trans)
        placed.append((name, port, trans, outlines[name]["ports"]))
        y += height

    # Outputs through the channel to their buses, controls to the left edge
    for name, port, trans, ports in placed:
        if port is None:
            continue
        out = moved(trans, ports["OUT"]["box"])
        y_out = middle(out)
        if port in sides["P"] and y_out - 0.15 < band_top + 0.3 or port in sides["N"] and y_out + 0.15 > band_bottom - 0.3:
            raise InputError(f"driver {port}: its output at y = {y_out:.2f} um runs into the array's buses")
        x = tracks[port]
        y_bus = pins[port][2]
        top.hwire("met2", out[2] - 0.1, x + 0.2, y_out, 0.3)
        top.square("via2", x, y_out, 0.2)
        top.vwire("met3", x, min(y_out, y_bus) - 0.2, max(y_out, y_bus) + 0.2, CHANNEL_WIRE)
        top.square("via2", x, y_bus, 0.2)
        top.hwire("met2", x - 0.2, pin_right, y_bus, 0.4)
        top.label("met2", port, x + 0.3, y_bus - 0.2, x + 1.1, y_bus + 0.2)
        control = moved(trans, ports["D"]["box"])
        top.label("met2", core_netlist.control(port), control[0], control[1], control[0] + 0.5, control[3])

    # Lines down the column: supplies and enables from end to end, sample_d from the delay inverter to
    # the enable_n inverter, each with a via onto every track of its net
    line_x = {net: column_x + offset for net, offset in lines.items()}
    taps = {net: {} for net in SPINES + ("sample_d",)}
    inverter_nets = {"sar_inverter_enable_p": {"A": "ENN", "Y": "ENP"}, "sar_inverter_enable_n": {"A": "sample_d", "Y": "ENN"},
                     "sar_inverter_delay": {"Y": "sample_d"}}
    for name, port, trans, ports in placed:
        nets = {"VSS": "VSS", "VREF": "VREF"}
        nets.update({"ENP": "ENP", "ENN": "ENN"} if port is not None else inverter_nets[name])
        for local, net in nets.items():
            box = moved(trans, ports[local]["box"])
            if not box[0] + LANDING <= line_x[net] <= box[2] - LANDING:
                raise InputError(f"{name}: the {net} line at x = {line_x[net]:.2f} um misses its track")
            taps[net][round(middle(box), 3)] = True
    reach = {net: list(ys) for net, ys in taps.items()}
    for net, ys in reach.items():
        for y_tap in ys:
            top.square("via2", line_x[net], y_tap, 0.2)
        top.vwire("met3", line_x[net], min(ys) - 0.2, max(ys) + 0.2, CHANNEL_WIRE)
    top.label("met3", "VREF", line_x["VREF"] - CHANNEL_WIRE / 2, min(reach["VREF"]) - 0.2,
              line_x["VREF"] + CHANNEL_WIRE / 2, min(reach["VREF"]) + 0.6)

    # Right column: routes of the top plates, comparator and switches
    topp, topn = pins["TOPP"][2], pins["TOPN"][2]
    comparator_box = comparator.dbbox()
    cpins = texts(layout, comparator)
    x_p = array.right + ARRAY_TO_ROUTE
    x_cmp = x_p - comparator_box.left + ROUTE_TO_COMPARATOR + TOP_ROUTE / 2
    x_n = x_cmp + comparator_box.right + ROUTE_TO_COMPARATOR + TOP_ROUTE / 2
    inp_x, inp_y = cpins["INP"][1], cpins["INP"][2]
    inn_x, inn_y = cpins["INN"][1], cpins["INN"][2]
    # Equal lengths from the array's edge: the TOPN route runs further right, so the comparator sits lower
    y_cmp = (topp + topn - inp_y - inn_y - (x_n - x_p) + ((x_cmp + inp_x - x_p) - (x_n - x_cmp - inn_x))) / 2
    top.place(comparator, db.DTrans(x_cmp, y_cmp))
    length_p = (x_p - array.right) + (topp - (y_cmp + inp_y)) + (x_cmp + inp_x - x_p)
    length_n = (x_n - array.right) + ((y_cmp + inn_y) - topn) + (x_n - (x_cmp + inn_x))

    bus_height = 2.0
    for x_route, y_bus, y_pin, x_pin in ((x_p, topp, y_cmp + inp_y, x_cmp + comparator_box.left),
                                         (x_n, topn, y_cmp + inn_y, x_cmp + comparator_box.right)):
        top.box("met5", array.right - 1.0, y_bus - bus_height / 2, x_route + 1.0, y_bus + bus_height / 2)
        top.stack(x_route, y_bus, "met4", "met5")
        top.vwire("met4", x_route, min(y_bus, y_pin), max(y_bus, y_pin), TOP_ROUTE)
        top.stack(x_route, y_pin, "met2", "met4")
        top.hwire("met2", x_route, x_pin + (0.25 if x_pin < x_cmp else -0.25), y_pin, 0.3)
    top.label("met4", "TOPP", x_p - TOP_ROUTE / 2, y_cmp + inp_y + 2.0, x_p + TOP_ROUTE / 2, y_cmp + inp_y + 2.6, port=False)
    top.label("met4", "TOPN", x_n - TOP_ROUTE / 2, y_cmp + inn_y - 2.6, x_n + TOP_ROUTE / 2, y_cmp + inn_y - 2.0, port=False)

    # Switches: TOPP's above the comparator, TOPN's below it turned half a turn, both centred on it
    switch = layout.cell("sar_switch")
    shape = outlines["sar_switch"]
    left, _bottom, right, height = shape["outline"]
    trans_p = db.DTrans(x_cmp - (left + right) / 2, y_cmp + comparator_box.top + SWITCH_GAP)
    trans_n = db.DTrans(db.DTrans.R180, db.DVector(x_cmp + (left + right) / 2, y_cmp + comparator_box.bottom - SWITCH_GAP))
    top.place(switch, trans_p)
    top.place(switch, trans_n)
    for trans, x_route in ((trans_p, x_p), (trans_n, x_n)):
        box = moved(trans, shape["ports"]["TOP"]["box"])
        y_top = middle(box)
        top.stack(x_route, y_top, "met2", "met4")
        top.hwire("met2", x_route, box[0] + 0.2 if x_route < x_cmp else box[2] - 0.2, y_top, 0.3)

    # Sample inverter above the upper switch
    inverter = layout.cell("sar_inverter_sample")
    ishape = outlines["sar_inverter_sample"]
    ileft, _bottom, iright, iheight = ishape["outline"]
    switch_top = moved(trans_p, shape["outline"])[3]
    # Mirrored, so it shares the switch's VDD rail and well
    trans_i = db.DTrans(db.DTrans.M0, db.DVector(x_cmp - (ileft + iright) / 2, switch_top + iheight))
    top.place(inverter, trans_i)
    inverter_top = moved(trans_i, ishape["outline"])[3]

    # SAMPLE, VCM and sample_b on met5 over the comparator, down to each switch's tracks
    controls = {"SAMPLE": x_cmp - CONTROL_PITCH, "VCM": x_cmp, "sample_b": x_cmp + CONTROL_PITCH}
    taps = {"SAMPLE": [(trans_p, shape, "S"), (trans_n, shape, "S"), (trans_i, ishape, "A")],
            "VCM": [(trans_p, shape, "VCM"), (trans_n, shape, "VCM")],
            "sample_b": [(trans_p, shape, "SB"), (trans_n, shape, "SB"), (trans_i, ishape, "Y")]}
    switch_low = moved(trans_n, shape["outline"])[1]
    strap_low = array.top + STRAP_LOW
    y_sample_b = strap_low + STRAP + SAMPLE_B_ABOVE
    block_top = y_sample_b + 0.8
    for net, points in taps.items():
        x = controls[net]
        ys = []
        for trans, outline, port in points:
            box = moved(trans, outline["ports"][port]["box"])
            y_tap = middle(box)
            if not box[0] + 0.2 <= x <= box[2] - 0.2:
                top.hwire("met2", min(x, box[2] - 0.2), max(x, box[0] + 0.2), y_tap, 0.3)
            top.stack(x, y_tap, "met2", "met5")
            ys.append(y_tap)
        # Every control line crosses both switches whole, so each top plate's track sees the same coupling
        end = y_sample_b + 1.0 if net == "sample_b" else block_top
        top.vwire("met5", x, switch_low - 1.0, end, 1.6)
    top.label("met5", "SAMPLE", controls["SAMPLE"] - 0.8, block_top - 2.0, controls["SAMPLE"] + 0.8, block_top)
    top.label("met5", "VCM", controls["VCM"] - 0.8, block_top - 2.0, controls["VCM"] + 0.8, block_top)

    # sample_b to the delay inverter along the top, above a VSS strap that screens TOPP's bus
    top.stack(controls["sample_b"], y_sample_b, "met2", "met5")
    rise_x = line_x["sample_b"]
    top.hwire("met2", rise_x - 0.2, controls["sample_b"], y_sample_b, 0.3)
    delay = placed[-1]
    a_box = moved(delay[2], delay[3]["A"]["box"])
    if not a_box[0] + LANDING <= rise_x <= a_box[2] - LANDING:
        raise InputError(f"sar_inverter_delay: the sample_b line at x = {rise_x:.2f} um misses its track")
    top.square("via2", rise_x, y_sample_b, 0.2)
    top.square("via2", rise_x, middle(a_box), 0.2)
    top.vwire("met3", rise_x, middle(a_box) - 0.2, y_sample_b + 0.2, CHANNEL_WIRE)

    # Supplies of the right column on met4, VSS joined to the column and the array by the strap
    x_vdd = x_n + TOP_ROUTE / 2 + 1.0 + SUPPLY_WIRE / 2
    x_vss = x_vdd + SUPPLY_PITCH
    block_right = x_vss + SUPPLY_WIRE / 2 + 0.4
    supply_low = moved(trans_n, shape["outline"])[1] - 1.0
    top.vwire("met4", x_vdd, supply_low, inverter_top + 1.0, SUPPLY_WIRE)
    top.vwire("met4", x_vss, supply_low, strap_low + STRAP, SUPPLY_WIRE)
    top.box("met4", column_left, strap_low, x_vss + SUPPLY_WIRE / 2, strap_low + STRAP)
    top.vwire("met3", line_x["VSS"], max(reach["VSS"]), strap_low + STRAP / 2 + 0.3, CHANNEL_WIRE)
    top.stack(line_x["VSS"], strap_low + STRAP / 2, "met3", "met4")
    # The array's VSS plane lies under its TOPP bus; a tab from the strap reaches it past the bus's end
    top.box("met4", array.right - 4.0, array.top - 0.5, array.right - 1.0, strap_low + 0.1)
    top.label("met4", "VDD", x_vdd - SUPPLY_WIRE / 2, inverter_top, x_vdd + SUPPLY_WIRE / 2, inverter_top + 1.0)
    top.label("met4", "VSS", x_vss - SUPPLY_WIRE / 2, supply_low, x_vss + SUPPLY_WIRE / 2, supply_low + 1.0)

    def to_supply(x_from, y_from, low, x_supply):
        """A supply track of a cell on the given metal, over to a met4 supply line."""
        top.hwire(low, x_from, x_supply, y_from, 0.4 if low == "met2" else CHANNEL_WIRE)
        top.stack(x_supply, y_from, low, "met4")

    for trans, outline in ((trans_p, shape), (trans_n, shape), (trans_i, ishape)):
        for net, x_supply in (("VSS", x_vss), ("VDD", x_vdd)):
            box = moved(trans, outline["ports"][net]["box"])
            to_supply(box[2] - 0.3, middle(box), "met2", x_supply)

    # Comparator's rings, clocks and outputs
    ring_x = x_cmp + comparator_box.right - 1.2
    for net, x_supply in (("VDD", x_vdd), ("VSS", x_vss)):
        y_ring = y_cmp + cpins[net][2]
        top.stack(ring_x, y_ring, "met1", "met3")
        to_supply(ring_x, y_ring, "met3", x_supply)
    clk_y = y_cmp + comparator_box.top + 0.65
    clkb_y = clk_y + 0.7
    top.vwire("met3", x_cmp + cpins["CLK"][1], y_cmp + cpins["CLK"][2] - 0.2, clk_y + 0.17, CHANNEL_WIRE)
    top.hwire("met3", x_cmp + cpins["CLK"][1] - 0.17, block_right, clk_y, CHANNEL_WIRE)
    clkb_x = x_cmp + cpins["CLKB"][1]
    top.stack(clkb_x, y_cmp + cpins["CLKB"][2], "met2", "met3")
    top.vwire("met3", clkb_x, y_cmp + cpins["CLKB"][2], clkb_y + 0.17, CHANNEL_WIRE)
    top.hwire("met3", clkb_x - 0.17, block_right, clkb_y, CHANNEL_WIRE)
    outp_y = y_cmp + cpins["OUTP"][2]
    top.hwire("met3", x_cmp + cpins["OUTP"][1], block_right, outp_y, CHANNEL_WIRE)
    outn_x, outn_y = x_cmp + cpins["OUTN"][1], y_cmp + cpins["OUTN"][2] + 1.4
    top.stack(outn_x, y_cmp + cpins["OUTN"][2], "met3", "met4")
    top.vwire("met4", outn_x, y_cmp + cpins["OUTN"][2], outn_y + 0.25, 0.5)
    # Down to met3 above the end of the TOPN route, before the met4 supplies
    top.hwire("met4", outn_x - 0.25, x_n, outn_y, 0.5)
    top.stack(x_n, outn_y, "met3", "met4")
    top.hwire("met3", x_n, block_right, outn_y, CHANNEL_WIRE)
    for net, y_pin in (("CLK", clk_y), ("CLKB", clkb_y), ("OUTP", outp_y), ("OUTN", outn_y)):
        top.label("met3", net, block_right - 0.8, y_pin - CHANNEL_WIRE / 2, block_right, y_pin + CHANNEL_WIRE / 2)

    expected = set(core_netlist.ports(data))
    labelled = set(top.labels) - {"TOPP", "TOPN"}
    if labelled != expected:
        raise InputError(f"sar_core: ports labelled and ports of the netlist differ ({sorted(labelled ^ expected)[:4]})")
    return layout, top, {"length_p_um": length_p, "length_n_um": length_n}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assemble sar_core from the array, the comparator and the drawn cells.")
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "drivers.sizes.json"))
    parser.add_argument("--weights", default=str(ROOT / "build" / "w10.json"))
    parser.add_argument("--cdac", default=str(ROOT / "build" / "gds" / "cdac.gds"))
    parser.add_argument("--comparator", default=str(ROOT / "build" / "gds" / "comparator.gds"))
    parser.add_argument("--drivers", default=str(ROOT / "build" / "gds" / "drivers.gds"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "sar_core.gds"))
    args = parser.parse_args(argv)
    try:
        layout, top, lengths = build(args)
    except InputError as error:
        print(f"layout/sar_core.py: {error}", file=sys.stderr)
        return 2

    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    part = gds.with_name(f".part.{gds.name}")
    layout.write(str(part), db.SaveLayoutOptions())
    os.replace(part, gds)
    box = top.cell.dbbox()
    print(f"  TOPP route {lengths['length_p_um']:.2f} um, TOPN route {lengths['length_n_um']:.2f} um from the array's edge")
    print(f"  sar_core {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    print(f"layout/sar_core.py: wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
