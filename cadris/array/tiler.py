"""Capacitor array tiler and netlister"""

from pathlib import Path

import gdstk
import jinja2

# Routing of the array
#
# Positions are those of cadris.array.cdac.place: grid columns from the left and rows from the bottom, ring
# included, at a pitch of 3.48 um x 4.04 um for a 2.0 um unit. Every position holds one cap_mim_m3_1 of
# the weights file's W x L, unit and dummy alike. Its capm (89/44) lies on a met3 bottom plate that
# overhangs it by 0.14 um on three sides and by 0.70 um at the bottom, where this tab carries the plate's
# vias. A column of via3, 0.5 um inside the capm edges, takes the top plate up to met4. Neighbouring
# plates are 1.20 um apart (capm.2b), which sets the pitch. Sizes below are for the 2.0 um unit.
#
# | element | layer and size | place |
# |---|---|---|
# | top-plate strap | met4, 0.60 um | column centre line, from the capm edge of the column's lowest unit to that of its highest |
# | strap exit | via4 0.80 um in a met4 pad 1.18 um, met5 hop 1.60 um | via4 centred 0.25 um past the capm edge of the unit at the exit end (top for P, bottom for N), hop out to TOPP or TOPN |
# | TOPP, TOPN | met5, 2.0 um, full width | outer edge of the region above (TOPP) or below (TOPN) the array, pin at the left end |
# | shield | met4, 0.40 um, VSS | centre of every gap between two grid columns, bottom ring to top ring, 1.24 um from the straps |
# | dummy top plate | met4, VSS | over each dummy's plate, out to the shields on both sides |
# | VSS strip | met2, 1.20 um, VSS, full width | every gap between two rows of plates, and one more outside the ring at top and bottom |
# | bottom-plate drop | via2, met2 jog 0.28 um, via1 | tab, 0.25 um below capm, across to the unit's group line |
# | group line | met1, 0.26 um, 0.40 um pitch | under its column, one for each group or half there; P lines run down, N lines up, to their buses |
# | dummy bottom plate | via2 and a met2 bar to the strips, via3 to the dummy's met4 | tab |
# | group bus | met2, 0.40 um, 0.80 um pitch | outside the ring, P groups below and N groups above, in port order outward, pin at the left end |
# | VSS plane | met4 | over each bus region, from the ring row outward, pin at the left end of the lower one |
#
# Up to six group lines lie in the shadow of the plates, within 1.0 um of the column centre. A seventh
# and eighth go under the shield on the side of a neighbour that has no more than six. A column that
# still lacks room spreads its lines at the line pitch past the plate edges, and the pitch grows to fit.
#
# A strap therefore sees its own units beneath it, the VSS strips where the row gaps are, and shields or
# dummy plates beside it. Past its last unit, the met5 hop runs over dummy plates, the outer VSS strip
# and the VSS plane. A group line runs under plates, strips, shields and the VSS plane only.

LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
PIN, TEXT = 16, 5

# Sizes (nm)
CAPM_M3 = 140
TAB = 700
PLATE_SPACE = 1200
CAPM_VIA = 150
VIA1, VIA2, VIA3, VIA4 = 150, 200, 200, 800
VIA3_PITCH = 400
VIA3_M4 = 65
VIA2_M3 = 65
VIA4_M4 = 190
STRAP = 600
SHIELD = 400
TRACK, TRACK_PITCH = 260, 400
JOG, JOG_PAST, JOG_SPACE = 280, 185, 300
LINE_PAST = 200
BUS, BUS_PITCH = 400, 800
BUS_PAST = 300
STRIP = 1200
HOP = 1600
HOP_PAST = 710
TOP_BUS = 2000
PIN_LENGTH = 800
DUMMY_VIA = 400

# Magic reads via3 inside capm as a MiM contact, and a via4 over it splits that contact (via3.1 +
# 2 * via3.4). Keep the via3 column 0.5 um inside capm and put the exit via4 past the capm edge.
VIA3_CLEAR = 500
EXIT_PAST = 250


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value, grid=10):
    return -(-value // grid) * grid


class Geometry:
    """Sizes of one position, from the unit's W and L (um), in nm about the capm centre."""

    def __init__(self, w_um, l_um):
        self.w, self.l = nm(w_um), nm(l_um)
        self.plate_x = self.w // 2 + CAPM_M3
        self.plate_top = self.l // 2 + CAPM_M3
        self.plate_bottom = -(self.l // 2 + TAB)
        self.pitch_x = 2 * self.plate_x + PLATE_SPACE
        self.pitch_y = self.plate_top - self.plate_bottom + PLATE_SPACE
        self.tab_y = -(self.l // 2) - CAPM_VIA - VIA2 // 2
        self.tab_reach = self.plate_x - VIA2_M3 - VIA2 // 2
        self.via3 = [self._line(min(STRAP - 2 * VIA3_M4, self.w - 2 * VIA3_CLEAR)), self._line(self.l - 2 * VIA3_CLEAR)]
        self.exit_via = self.l // 2 + EXIT_PAST
        self.dummy_via = self.w // 2 - DUMMY_VIA

    @staticmethod
    def _line(span):
        count = max(1, (span + VIA3_PITCH - VIA3) // VIA3_PITCH)
        return [int((index - (count - 1) / 2) * VIA3_PITCH) for index in range(count)]

    @property
    def base_pitch_um(self):
        return self.pitch_x / 1000, self.pitch_y / 1000


class Tiler:
    """The array's GDS cell, drawn from a placement."""

    def __init__(self, geometry, placement, ports):
        self.g, self.placement, self.ports = geometry, placement, ports
        self.tracks = self._tracks()
        self.most_tracks = max((len(nets) for nets in self.tracks.values()), default=0)
        spread = max((len(self.tracks[column]) for column in self.spread), default=0)
        self.pitch_x = max(geometry.pitch_x, snap((spread - 1) * TRACK_PITCH + 2 * JOG_PAST + JOG_SPACE))
        self.pitch_y = geometry.pitch_y
        self.reach = self.pitch_x // 2 + SHIELD // 2
        self.left = -self.reach
        self.right = (placement.columns - 1) * self.pitch_x + self.reach
        self.cell = gdstk.Cell("cdac")
        self.exits = {"P": [], "N": []}
        self._draw()

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return row * self.pitch_y

    def _tracks(self):
        """Group lines under each column, {column: [net, ...]}, in port order from the left. Up to six lie
        in the shadow of the plates. A seventh and eighth go under the shield in the middle of a gap whose
        other column needs no more than six; a column that still lacks room spreads its lines past the
        plate edges at the track pitch, and the pitch grows to fit."""
        found = {}
        for (column, _), role in self.placement.roles.items():
            if role.kind != "dummy":
                found.setdefault(column, set()).add(role.bottom)
        tracks = {column: sorted(nets, key=self.ports.index) for column, nets in found.items()}
        shadow = 2 * (self.g.plate_x - TRACK // 2) // TRACK_PITCH + 1
        self.gaps, self.spread = {}, set()
        for column, nets in tracks.items():
            extra = len(nets) - shadow
            if extra <= 0:
                continue
            sides = sorted((-1, 1), key=lambda side: len(tracks.get(column + side, ())))
            sides = [side for side in sides if len(tracks.get(column + side, ())) <= shadow][:extra]
            if len(sides) < extra:
                self.spread.add(column)
                continue
            for net, side in zip(nets[shadow:], sides):
                self.gaps[column, net] = side
        return tracks

    def track_x(self, column, net):
        nets = self.tracks[column]
        if (column, net) in self.gaps:
            return self.x(column) + self.gaps[column, net] * (self.pitch_x // 2)
        if column not in self.spread:
            nets = [name for name in nets if (column, name) not in self.gaps]
        return self.x(column) + (2 * nets.index(net) - len(nets) + 1) * TRACK_PITCH // 2

    @property
    def size_um(self):
        (x1, y1), (x2, y2) = self.cell.bounding_box()
        return x2 - x1, y2 - y1

    # Shapes
    def rect(self, layer, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x1, x2) / 1000, min(y1, y2) / 1000), (max(x1, x2) / 1000, max(y1, y2) / 1000),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000), layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(name, ((x1 + x2) / 2000, (y1 + y2) / 2000), layer=number, texttype=TEXT))

    # Array
    def _draw(self):
        placement = self.placement
        for (column, row), role in sorted(placement.roles.items()):
            self._position(column, row, role)
        self._shields_and_strips()
        for column in range(placement.columns):
            if placement.column_side(column):
                self._strap(column, placement.column_side(column))
        self._top_bus("TOPN", self._bus_region("P", -1))
        self._top_bus("TOPP", self._bus_region("N", 1))

    def _position(self, column, row, role):
        g = self.g
        x, y = self.x(column), self.y(row)
        self.rect("capm", x - g.w // 2, y - g.l // 2, x + g.w // 2, y + g.l // 2)
        self.rect("met3", x - g.plate_x, y + g.plate_bottom, x + g.plate_x, y + g.plate_top)
        for dx in g.via3[0]:
            for dy in g.via3[1]:
                self.square("via3", x + dx, y + dy, VIA3)
        tab = y + g.tab_y
        if role.kind == "dummy":
            # Tie both plates to VSS
            bar = x - g.dummy_via
            self.square("via2", bar, tab, VIA2)
            self.rect("met2", bar - JOG // 2, y + g.plate_bottom - STRIP // 2, bar + JOG // 2, y + g.plate_top + STRIP // 2)
            self.square("via3", x + g.dummy_via, tab, VIA3)
            self.rect("met4", x - self.reach, y + g.plate_bottom, x + self.reach, y + g.plate_top)
            return

        # Drop the bottom plate to its group line
        track = self.track_x(column, role.bottom)
        via = x + max(-g.tab_reach, min(g.tab_reach, track - x))
        self.square("via2", via, tab, VIA2)
        self.rect("met2", min(via, track) - JOG_PAST, tab - JOG // 2, max(via, track) + JOG_PAST, tab + JOG // 2)
        self.square("via1", track, tab, VIA1)

    def _shields_and_strips(self):
        g, placement = self.g, self.placement
        low, high = self.y(0) + g.plate_bottom, self.y(placement.rows - 1) + g.plate_top
        for column in range(placement.columns - 1):
            middle = self.x(column) + self.pitch_x // 2
            self.rect("met4", middle - SHIELD // 2, low, middle + SHIELD // 2, high)
        for row in range(-1, placement.rows):
            bottom = self.y(row) + g.plate_top if row >= 0 else low - STRIP
            self.rect("met2", self.left, bottom, self.right, bottom + STRIP)

    def _strap(self, column, side):
        g, placement = self.g, self.placement
        rows = [row for row in range(placement.rows) if placement.roles[column, row].kind != "dummy"]
        if not rows:
            return
        if rows != list(range(rows[0], rows[-1] + 1)):
            raise ValueError(f"column {column} has a dummy between its units, which would cut its strap")
        x = self.x(column)
        self.rect("met4", x - STRAP // 2, self.y(rows[0]) - g.l // 2, x + STRAP // 2, self.y(rows[-1]) + g.l // 2)

        # Leave through via4 past the last unit, toward the side's top-plate bus
        direction = 1 if side == "P" else -1
        end = self.y(rows[-1] if side == "P" else rows[0]) + direction * g.exit_via
        self.square("met4", x, end, VIA4 + 2 * VIA4_M4)
        self.square("via4", x, end, VIA4)
        self.exits[side].append((x, end))

    def _bus_region(self, side, direction):
        """The side's group buses outside the ring (below for P, above for N), the lines down to them and
        the met4 VSS plane over them. Returns the region's outer edge."""
        g, placement = self.g, self.placement
        nets = [name for name in self.ports if name.startswith("B" + side)]
        ring = self.y(0 if direction < 0 else placement.rows - 1)
        edge = ring + (g.plate_bottom - STRIP if direction < 0 else g.plate_top + STRIP)
        centres = {net: edge + direction * (BUS + BUS // 2 + index * BUS_PITCH) for index, net in enumerate(nets)}
        outer = edge + direction * (BUS + len(nets) * BUS_PITCH)

        # Run each line from its farthest unit to its bus
        reach = {}
        for column, column_nets in self.tracks.items():
            if placement.column_side(column) != side:
                continue
            for net in column_nets:
                track = self.track_x(column, net)
                tabs = [self.y(row) + g.tab_y for row in range(placement.rows) if placement.roles[column, row].bottom == net]
                far = max(tabs) if direction < 0 else min(tabs)
                self.rect("met1", track - TRACK // 2, far - direction * LINE_PAST, track + TRACK // 2,
                          centres[net] + direction * LINE_PAST)
                self.square("via1", track, centres[net], VIA1)
                reach[net] = max(reach.get(net, self.left), track)

        for net in nets:
            self.rect("met2", self.left, centres[net] - BUS // 2, reach[net] + BUS_PAST, centres[net] + BUS // 2)
            self.pin("met2", net, self.left, centres[net] - BUS // 2, self.left + PIN_LENGTH, centres[net] + BUS // 2)
        self.rect("met4", self.left, ring, self.right, outer)
        if direction < 0:
            self.pin("met4", "VSS", self.left, outer, self.left + TOP_BUS, outer + TOP_BUS)
        return outer

    def _top_bus(self, name, outer):
        direction = 1 if name == "TOPP" else -1
        inner = outer - direction * TOP_BUS
        self.rect("met5", self.left, inner, self.right, outer)
        self.pin("met5", name, self.left, min(inner, outer), self.left + TOP_BUS, max(inner, outer))
        for x, end in self.exits[name[-1]]:
            self.rect("met5", x - HOP // 2, end - direction * HOP_PAST, x + HOP // 2, outer)

    def write_part(self, path):
        """Write the GDS under a temporary name beside path, and return that name."""
        library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        part = path.with_name(f".{path.name}.part")
        library.write_gds(part)
        return part


TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def netlist(placement, ports, w_um, l_um, command, data):
    """SPICE text of the array, one instance for every position, dummies included."""
    units, dummies = {}, []
    for place, role in sorted(placement.roles.items()):
        if role.kind == "dummy":
            dummies.append(place)
        else:
            units.setdefault(role.bottom, []).append(role.top)
    instances = [{"name": f"X{net}_{index}", "top": top, "bottom": net}
                 for net in ports for index, top in enumerate(units.get(net, []))]
    instances += [{"name": f"XD_{index}", "top": "VSS", "bottom": "VSS"} for index in range(len(dummies))]
    return TEMPLATES.get_template("cdac.spice.j2").render(
        command=command, source=data.get("source", ""), bits=data["bits"], kind=data.get("kind", "non-binary"),
        placement="common-centroid" if placement.centroid else "row-by-row", per_side=sum(map(len, units.values())) // 2,
        dummies=len(dummies), ports=ports, instances=instances, device="sky130_fd_pr__cap_mim_m3_1",
        w=f"{w_um:g}", l=f"{l_um:g}")
