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

# Right column: comparator between the two top-plate routes, a switch above and below it, the bootstrap and
# the sample inverter over the upper switch
ARRAY_TO_ROUTE = 1.3
ROUTE_TO_COMPARATOR = 2.0
TOP_ROUTE = 0.6
SWITCH_GAP = 2.2
CELL_GAP = 1.2
SUPPLY_WIRE = 1.2
SUPPLY_PITCH = 2.0
SUPPLY_CLEARANCE = 0.6
# VCM and G on met5 over the comparator, about its centre, landing on both switches and crossing them whole
SWITCH_LINES = {"VCM": -1.6, "G": 1.6}
CONTROL_WIRE = 1.6
# Met3 lines in a channel right of the bootstrap, one for each of its controls
BOOTSTRAP_PORTS = ("S", "SB", "EN", "VCM", "G", "VDD", "VSS")
CHANNEL_LINES = ("G", "VCM", "SAMPLE", "sample_b", "EN")
# Beyond the 1.34 um that the capacitor's plate keeps from unrelated met3
CHANNEL_TO_BOOTSTRAP = 1.6
# A VSS shield on met4 between TOPP's route and the bootstrap, so the capacitor's swinging plates reach
# TOPP no more than TOPN
SHIELD = 0.3
SHIELD_SPACE = 0.35
# Past the via stack that lifts TOPP's route to its bus
ROUTE_TO_SHIELD = 0.5

# Top crossing: a VSS strap on met4 between the top-plate bus and the wires of sample_b and the NMOS enable
STRAP_LOW = 1.3
STRAP = 2.0
SAMPLE_B_ABOVE = 1.0
ENABLE_ABOVE = 0.8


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


def port_tracks(layout, cell, path, names):
    """{port: [x1, y1, x2, y2]} of the met2 track under each port label of a cell, in its own um."""
    found = texts(layout, cell)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met2"]))).merged()
    tracks = {}
    for name in names:
        if name not in found or found[name][0][0] != LAYERS["met2"][0]:
            raise InputError(f"{path}: cell {cell.name} has no label {name} on met2")
        _layer, x, y = found[name]
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        pieces = [polygon for polygon in metal.each() if polygon.inside(point) or polygon.bbox().contains(point) and polygon.touches(db.Box(point, point))]
        if not pieces:
            raise InputError(f"{path}: the label {name} of {cell.name} lies on no met2")
        piece = db.Region(pieces[0])
        across = (piece & db.Region(db.Box(piece.bbox().left, point.y - 1, piece.bbox().right, point.y + 1))).bbox()
        along = (piece & db.Region(db.Box(point.x - 1, piece.bbox().bottom, point.x + 1, piece.bbox().top))).bbox()
        tracks[name] = [across.left * layout.dbu, along.bottom * layout.dbu, across.right * layout.dbu, along.top * layout.dbu]
    return tracks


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
    read_cell(layout, drivers_gds, "sar_inverter_sample")
    switch = read_cell(layout, args.switch, "sar_switch")
    bootstrap = read_cell(layout, args.bootstrap, "sar_bootstrap")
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
    spine_reach = {net: list(ys) for net, ys in taps.items()}
    for net, ys in spine_reach.items():
        for y_tap in ys:
            top.square("via2", line_x[net], y_tap, 0.2)
        top.vwire("met3", line_x[net], min(ys) - 0.2, max(ys) + 0.2, CHANNEL_WIRE)
    top.label("met3", "VREF", line_x["VREF"] - CHANNEL_WIRE / 2, min(spine_reach["VREF"]) - 0.2,
              line_x["VREF"] + CHANNEL_WIRE / 2, min(spine_reach["VREF"]) + 0.6)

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
    switch_box = switch.dbbox()
    switch_pins = port_tracks(layout, switch, args.switch, ("TOP", "VCM", "G", "VSS"))
    trans_p = db.DTrans(x_cmp - switch_box.center().x, y_cmp + comparator_box.top + SWITCH_GAP - switch_box.bottom)
    trans_n = db.DTrans(db.DTrans.R180, db.DVector(x_cmp + switch_box.center().x,
                                                   y_cmp + comparator_box.bottom - SWITCH_GAP + switch_box.bottom))
    top.place(switch, trans_p)
    top.place(switch, trans_n)
    for trans, x_route in ((trans_p, x_p), (trans_n, x_n)):
        box = moved(trans, switch_pins["TOP"])
        y_top = middle(box)
        top.stack(x_route, y_top, "met2", "met4")
        top.hwire("met2", x_route, box[0] + 0.2 if x_route < x_cmp else box[2] - 0.2, y_top, 0.3)
    switch_top = moved(trans_p, [switch_box.left, switch_box.bottom, switch_box.right, switch_box.top])[3]
    switch_low = moved(trans_n, [switch_box.left, switch_box.bottom, switch_box.right, switch_box.top])[1]

    # Bootstrap over the upper switch, turned so its ports leave on the right, clear of TOPP's route and its
    # shield on the left
    boot_box = bootstrap.dbbox()
    boot_pins = port_tracks(layout, bootstrap, args.bootstrap, BOOTSTRAP_PORTS)
    shield_x = x_p + TOP_ROUTE / 2 + ROUTE_TO_SHIELD + SHIELD / 2
    boot_left = shield_x + SHIELD / 2 + SHIELD_SPACE
    trans_b = db.DTrans(db.DTrans.M90, db.DVector(boot_left + boot_box.right, switch_top + CELL_GAP - boot_box.bottom))
    top.place(bootstrap, trans_b)
    boot_outline = moved(trans_b, [boot_box.left, boot_box.bottom, boot_box.right, boot_box.top])

    # Sample inverter over the bootstrap, its tracks long enough to reach the channel beside it
    inverter = layout.cell("sar_inverter_sample")
    ishape = outlines["sar_inverter_sample"]
    ileft, _bottom, iright, iheight = ishape["outline"]
    trans_i = db.DTrans(boot_outline[0] - ileft, boot_outline[3] + CELL_GAP)
    top.place(inverter, trans_i)
    inverter_top = moved(trans_i, ishape["outline"])[3]
    inverter_pins = {net: moved(trans_i, ishape["ports"][net]["box"]) for net in ("A", "Y", "VSS", "VDD")}

    # Channel right of the bootstrap: a met3 line for each control, each port's track carried over to it on met2
    strap_low = array.top + STRAP_LOW
    y_sample_b = strap_low + STRAP + SAMPLE_B_ABOVE
    y_enable = y_sample_b + ENABLE_ABOVE
    block_top = y_enable + 0.8
    if inverter_top + 1.0 > strap_low:
        raise InputError(f"the right column reaches {inverter_top:.2f} um, into the strap over the array at {strap_low:.2f} um")
    column = {net: boot_outline[2] + CHANNEL_TO_BOOTSTRAP + CHANNEL_PITCH * index for index, net in enumerate(CHANNEL_LINES)}
    if inverter_pins["A"][2] < max(column.values()) + 0.2:
        raise InputError(f"the sample inverter's tracks end at x = {inverter_pins['A'][2]:.2f} um, short of the channel")
    ports = {net: moved(trans_b, box) for net, box in boot_pins.items()}
    for net, port in (("SAMPLE", "S"), ("sample_b", "SB"), ("EN", "EN"), ("VCM", "VCM"), ("G", "G")):
        box = ports[port]
        top.hwire("met2", box[2] - 0.3, column[net] + 0.2, middle(box), 0.4)
        top.square("via2", column[net], middle(box), 0.2)

    # Each line's reach: the bootstrap, the inverter, the top wires, the labels and the upper switch
    switch_p = {net: moved(trans_p, switch_pins[net]) for net in ("VCM", "G")}
    reach = {"SAMPLE": [middle(ports["S"]), middle(inverter_pins["A"]), block_top],
             "sample_b": [middle(ports["SB"]), middle(inverter_pins["Y"]), y_sample_b],
             "EN": [middle(ports["EN"]), y_enable],
             "VCM": [middle(ports["VCM"]), middle(switch_p["VCM"]), block_top],
             "G": [middle(ports["G"]), middle(switch_p["G"])]}
    for net, ys in reach.items():
        top.vwire("met3", column[net], min(ys) - 0.2, max(ys) + (0.2 if max(ys) != block_top else 0.0), CHANNEL_WIRE)
    for net, pin in (("SAMPLE", "A"), ("sample_b", "Y")):
        top.square("via2", column[net], middle(inverter_pins[pin]), 0.2)
    for net in ("VCM", "G"):
        y_row = middle(switch_p[net])
        top.hwire("met2", switch_p[net][2] - 0.3, column[net] + 0.2, y_row, 0.3)
        top.square("via2", column[net], y_row, 0.2)
    for net in ("SAMPLE", "VCM"):
        top.label("met3", net, column[net] - CHANNEL_WIRE / 2, block_top - 2.0, column[net] + CHANNEL_WIRE / 2, block_top)

    # VCM and G on met5 over the comparator, landing on both switches and crossing them alike
    for net in ("VCM", "G"):
        x = x_cmp + SWITCH_LINES[net]
        ys = []
        for trans in (trans_p, trans_n):
            box = moved(trans, switch_pins[net])
            if not box[0] + 0.2 <= x <= box[2] - 0.2:
                raise InputError(f"the {net} line at x = {x:.2f} um misses the switch's track ({box[0]:.2f} um to {box[2]:.2f} um)")
            top.stack(x, middle(box), "met2", "met5")
            ys.append(middle(box))
        top.vwire("met5", x, min(ys) - 1.0, max(ys) + 1.0, CONTROL_WIRE)

    # sample_b and the NMOS enable along the top, above a VSS strap that screens TOPP's bus
    for net, y_wire, x_line in (("sample_b", y_sample_b, line_x["sample_b"]), ("EN", y_enable, line_x["ENN"])):
        top.hwire("met2", x_line - 0.2, column[net] + 0.2, y_wire, 0.3)
        top.square("via2", x_line, y_wire, 0.2)
        top.square("via2", column[net], y_wire, 0.2)
    delay = placed[-1]
    a_box = moved(delay[2], delay[3]["A"]["box"])
    if not a_box[0] + LANDING <= line_x["sample_b"] <= a_box[2] - LANDING:
        raise InputError(f"sar_inverter_delay: the sample_b line at x = {line_x['sample_b']:.2f} um misses its track")
    top.square("via2", line_x["sample_b"], middle(a_box), 0.2)
    top.vwire("met3", line_x["sample_b"], middle(a_box) - 0.2, y_sample_b + 0.2, CHANNEL_WIRE)
    top.vwire("met3", line_x["ENN"], max(spine_reach["ENN"]), y_enable + 0.2, CHANNEL_WIRE)

    # Supplies of the right column on met4, VSS joined to the column and the array by the strap
    x_vdd = max(x_n + TOP_ROUTE / 2, max(column.values()) + CHANNEL_WIRE / 2) + SUPPLY_CLEARANCE + SUPPLY_WIRE / 2
    x_vss = x_vdd + SUPPLY_PITCH
    block_right = x_vss + SUPPLY_WIRE / 2 + 0.4
    supply_low = switch_low - 1.0
    top.vwire("met4", x_vdd, supply_low, inverter_top + 1.0, SUPPLY_WIRE)
    top.vwire("met4", x_vss, supply_low, strap_low + STRAP, SUPPLY_WIRE)
    top.box("met4", column_left, strap_low, x_vss + SUPPLY_WIRE / 2, strap_low + STRAP)
    top.vwire("met3", line_x["VSS"], max(spine_reach["VSS"]), strap_low + STRAP / 2 + 0.3, CHANNEL_WIRE)
    top.stack(line_x["VSS"], strap_low + STRAP / 2, "met3", "met4")
    # The array's VSS plane lies under its TOPP bus; a tab from the strap reaches it past the bus's end
    top.box("met4", array.right - 4.0, array.top - 0.5, array.right - 1.0, strap_low + 0.1)
    top.label("met4", "VDD", x_vdd - SUPPLY_WIRE / 2, inverter_top, x_vdd + SUPPLY_WIRE / 2, inverter_top + 1.0)
    top.label("met4", "VSS", x_vss - SUPPLY_WIRE / 2, supply_low, x_vss + SUPPLY_WIRE / 2, supply_low + 1.0)

    # Shield beside TOPP's route along the bootstrap, tied to the upper switch's VSS track
    ground = moved(trans_p, switch_pins["VSS"])
    top.hwire("met2", shield_x - 0.2, ground[0] + 0.3, middle(ground), 0.4)
    top.stack(shield_x, middle(ground), "met2", "met4")
    top.vwire("met4", shield_x, middle(ground) - 0.25, boot_outline[3] + 1.0, SHIELD)

    def to_supply(x_from, y_from, low, x_supply):
        """A supply track of a cell on the given metal, over to a met4 supply line."""
        top.hwire(low, x_from, x_supply, y_from, 0.4 if low == "met2" else CHANNEL_WIRE)
        top.stack(x_supply, y_from, low, "met4")

    for box in (moved(trans_p, switch_pins["VSS"]), moved(trans_n, switch_pins["VSS"]), ports["VSS"], inverter_pins["VSS"]):
        to_supply(box[2] - 0.3, middle(box), "met2", x_vss)
    for box in (ports["VDD"], inverter_pins["VDD"]):
        to_supply(box[2] - 0.3, middle(box), "met2", x_vdd)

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
    parser.add_argument("--switch", default=str(ROOT / "build" / "gds" / "sar_switch.gds"))
    parser.add_argument("--bootstrap", default=str(ROOT / "build" / "gds" / "sar_bootstrap.gds"))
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
