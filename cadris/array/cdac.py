"""Capacitor array placement"""

import dataclasses
import math
import os
import time
from fractions import Fraction
from pathlib import Path

from cadris.array import tiler as cdac_tiler
from cadris.study import weights as weightset
from cadris.files import InputError

SIDES = ("P", "N")
UNIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
UNIT_RANGE_UM = (1.6, 20.0)
TRIPLE_SEARCH = 60


@dataclasses.dataclass(frozen=True)
class Role:
    """What one grid position holds. A spare dummy keeps the side of the column it stands in."""

    kind: str  # "group", "termination" or "dummy"
    side: str = ""
    group: int = 0
    half: str = ""
    place: str = ""  # a dummy's: "ring", "centre" or "spare"

    @property
    def bottom(self):
        if self.kind == "dummy":
            return "VSS"
        if self.kind == "termination":
            return f"B{self.side}T"
        return f"B{self.side}{self.half}{self.group}"

    @property
    def top(self):
        return "VSS" if self.kind == "dummy" else f"TOP{self.side}"

    @property
    def label(self):
        if self.kind == "termination":
            return "termination"
        return f"group {self.group}" + (f" half {self.half}" if self.half else "")


@dataclasses.dataclass
class Placement:
    """Roles on a grid of columns by rows, ring included, with (0, 0) the lower left ring position.
    The active grid inside the ring is 2 half_width + 1 columns by 2 half_height + 1 rows. Its centre
    column holds dummies, and every other active column belongs to one side."""

    half_width: int
    half_height: int
    roles: dict
    entities: list
    centroid: bool

    @property
    def columns(self):
        return 2 * self.half_width + 3

    @property
    def rows(self):
        return 2 * self.half_height + 3

    @property
    def centre(self):
        return self.half_width + 1, self.half_height + 1

    def column_side(self, column):
        """Side whose strap runs along a grid column, or '' for the ring and centre columns."""
        return column_side(column - self.half_width - 1, self.half_width)

    def positions(self, role):
        return [place for place, held in self.roles.items() if held == role]

    def offset(self, role):
        """Unit count and centroid offset (columns, rows) from the array centre, in unit pitches."""
        places = self.positions(role)
        centre_x, centre_y = self.centre
        count = len(places)
        return count, sum(x for x, _ in places) / count - centre_x, sum(y for _, y in places) / count - centre_y

    def dummies(self):
        return [place for place, role in self.roles.items() if role.kind == "dummy"]


def column_side(x, half_width):
    """Side of active column x, counted from the centre column. Outward from the centre the columns go
    P, N N, P P, N N, so each side holds columns at odd and even distances, which an odd count needs
    for a zero centroid."""
    if x == 0 or abs(x) > half_width:
        return ""
    return "P" if abs(x) % 4 in (0, 1) else "N"


# Weights file

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def unit_size(data, where):
    """The unit's W and L (um) from the weights file."""
    unit = data.get("unit")
    if not isinstance(unit, dict):
        raise InputError(f"{where}: key 'unit' is missing")
    device = unit.get("device", UNIT_DEVICE)
    if device != UNIT_DEVICE:
        raise InputError(f"{where}: unit.device = {device!r}, and the compiler draws {UNIT_DEVICE} only")
    size = []
    for key in ("w_um", "l_um"):
        if key not in unit:
            raise InputError(f"{where}: key 'unit.{key}' is missing")
        value = unit[key]
        if not _number(value) or not UNIT_RANGE_UM[0] <= value <= UNIT_RANGE_UM[1]:
            raise InputError(f"{where}: unit.{key} = {value!r} must be a number from {UNIT_RANGE_UM[0]} to {UNIT_RANGE_UM[1]} um")
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise InputError(f"{where}: unit.{key} = {value} is off the 0.01 um grid")
        size.append(round(value, 2))
    return tuple(size)


def read_weights(path, binary=False):
    """The checked weights file and its unit size. With binary, the binary set of the same N and unit."""
    data = weightset.load(path)
    size = unit_size(data, str(path))
    for index, group in enumerate(data["groups"]):
        if Fraction(group).limit_denominator(1 << 20).denominator != 1:
            raise InputError(f"{path}: groups[{index}] = {group} is not a whole number of units")
    if Fraction(data["termination"]).limit_denominator(1 << 20).denominator != 1:
        raise InputError(f"{path}: termination = {data['termination']} is not a whole number of units")
    if binary:
        unit = dict(data["unit"])
        data = weightset.weight_set(data["bits"], data["split_msbs"], binary_set=True)
        data["unit"] = unit
        data["source"] = f"binary set of {path}"
    return data, size


def entities(data, side):
    """The side's groups, split halves and termination, MSB first, as (role, units)."""
    found = []
    for index, group in enumerate(data["groups"]):
        if index < data["split_msbs"]:
            found += [(Role("group", side, index + 1, half), int(group) // 2) for half in "AB"]
        else:
            found.append((Role("group", side, index + 1), int(group)))
    return found + [(Role("termination", side), int(data["termination"]))]


def ports(data):
    """Port order of the netlist and the layout."""
    names = ["TOPP", "TOPN"]
    for number in range(1, len(data["groups"]) + 1):
        if number <= data["split_msbs"]:
            names += [f"BPA{number}", f"BPB{number}", f"BNA{number}", f"BNB{number}"]
        else:
            names += [f"BP{number}", f"BN{number}"]
    return names + ["BPT", "BNT", "VSS"]


# Grid

def grid_size(total, pitch_x, pitch_y):
    """Half width and half height of the active grid for a side of total units. The half width is 2
    modulo 4, so the sides get equal columns, and the row count is odd, so a centre row exists. The grid
    whose longer side, ring included, is shortest wins."""
    best = None
    half_width = 2
    while True:
        rows = max(1, math.ceil(total / half_width))
        rows += 1 - rows % 2
        width, height = (2 * half_width + 3) * pitch_x, (rows + 2) * pitch_y
        key = (max(width, height), width * height)
        if best is None or key < best[0]:
            best = (key, half_width, (rows - 1) // 2)
        if width > height:
            return best[1], best[2]
        half_width += 4


def place(data, centroid=True):
    """Every grid position's role, from the weights file alone."""
    pitch = cdac_tiler.Geometry(*unit_size(data, "weights")).base_pitch_um
    total = int(sum(data["groups"]) + data["termination"])
    half_width, half_height = grid_size(total, *pitch)
    columns, rows = 2 * half_width + 3, 2 * half_height + 3
    roles = {}
    for column in range(columns):
        for row in range(rows):
            if column in (0, columns - 1) or row in (0, rows - 1):
                roles[column, row] = Role("dummy", place="ring")
            elif column == half_width + 1:
                roles[column, row] = Role("dummy", place="centre")

    found = {side: entities(data, side) for side in SIDES}
    for side in SIDES:
        cells = [(x, y) for x in range(-half_width, half_width + 1) if column_side(x, half_width) == side
                 for y in range(-half_height, half_height + 1)]
        held = (_centroid if centroid else _plain)(cells, found[side])
        for (x, y), role in held.items():
            roles[x + half_width + 1, y + half_height + 1] = role or Role("dummy", side, place="spare")
    return Placement(half_width, half_height, roles, [role for side in SIDES for role, _ in found[side]], centroid)


def _plain(cells, items):
    """Row by row from the top left, MSB first, for comparison. The spares fall at the bottom right."""
    cells = sorted(cells, key=lambda cell: (-cell[1], cell[0]))
    held, start = {}, 0
    for role, count in items:
        for cell in cells[start:start + count]:
            held[cell] = role
        start += count
    for cell in cells[start:]:
        held[cell] = None
    return held


def _centroid(cells, items):
    """Pairs (x, y) and (-x, -y) handed out from the centre column outward, and in a column from the
    centre row outward, to the termination first and then the groups from the LSB to the MSB. Spares are
    the outermost pairs, at the column ends."""
    free = sorted({(x, y) if x > 0 else (-x, -y) for x, y in cells}, key=lambda cell: (cell[0], abs(cell[1]), -cell[1]))
    order = sorted((role for role, _ in items), key=lambda role: (role.kind == "group", -role.group, role.half))
    need = {role: count for role, count in items}
    held = {}

    def give(role, cell):
        held[cell] = role
        need[role] -= 1

    def take(orbit):
        free.remove(orbit)
        return orbit, (-orbit[0], -orbit[1])

    # Share a pair between two single units
    singles = [role for role in order if need[role] == 1]
    odds = [role for role in order if need[role] % 2 and need[role] > 1]
    while len(singles) >= 2:
        first, second = take(free[0])
        give(singles.pop(0), first)
        give(singles.pop(0), second)

    # Give two odd counts a zero-sum triple and its mirror
    while len(odds) >= 2:
        triple = _triple(free)
        if triple is None:
            break
        for x, y in triple:
            free.remove((x, y) if x > 0 else (-x, -y))
        role, mirror = odds.pop(0), odds.pop(0)
        for x, y in triple:
            give(role, (x, y))
            give(mirror, (-x, -y))

    # Pair what is left; a lone odd count takes a column end, so the spare beside it leaves the strap whole
    while len(odds) + len(singles) >= 2:
        first, second = take(free[0])
        give((singles or odds).pop(0), first)
        give(odds.pop(0), second)
    for role in singles + odds:
        end = max(abs(y) for _, y in free)
        first, second = take(min((orbit for orbit in free if abs(orbit[1]) == end), key=lambda orbit: orbit[0]))
        give(role, first)
        held[second] = None

    # Fill the rest in pairs, then mark the spares
    for role in order:
        while need[role] > 0:
            first, second = take(free[0])
            give(role, first)
            give(role, second)
    for orbit in free:
        held[orbit] = held[(-orbit[0], -orbit[1])] = None
    return held


def _triple(free):
    """Three cells, one from each of three free pairs, that sum to zero, nearest the centre."""
    index = {orbit: number for number, orbit in enumerate(free)}
    window = sorted(free, key=lambda cell: cell[0] ** 2 + cell[1] ** 2)[:TRIPLE_SEARCH]
    best = None
    for first, a in enumerate(window):
        for b_orbit in window[first + 1:]:
            for sign in (1, -1):
                b = (sign * b_orbit[0], sign * b_orbit[1])
                c = (-a[0] - b[0], -a[1] - b[1])
                c_orbit = c if c[0] > 0 else (-c[0], -c[1])
                if c_orbit not in index or c_orbit in (a, b_orbit):
                    continue
                key = (max(cell[0] ** 2 + cell[1] ** 2 for cell in (a, b, c)), index[a] + index[b_orbit] + index[c_orbit])
                if best is None or key < best[0]:
                    best = (key, (a, b, c))
    return best and best[1]


# Command

def report_lines(placement):
    lines = [f"  {'side':4s} {'group':16s} {'units':>5s} {'offset x':>9s} {'offset y':>9s}  (unit pitches)"]
    for role in placement.entities:
        count, dx, dy = placement.offset(role)
        lines.append(f"  {role.side:4s} {role.label:16s} {count:5d} {dx:+9.4f} {dy:+9.4f}")
    return lines


def compile_command(args):
    started = time.perf_counter()
    data, (w_um, l_um) = read_weights(args.weights, args.binary)
    placement = place(data, centroid=args.centroid)
    names = ports(data)
    layout = cdac_tiler.Tiler(cdac_tiler.Geometry(w_um, l_um), placement, names)
    command = f"cadris compile cdac {args.weights}" + " --binary" * args.binary + " --no-centroid" * (not args.centroid)
    netlist = cdac_tiler.netlist(placement, names, w_um, l_um, command, data)

    # Write both under temporary names, then rename, so a failed run leaves neither
    spice = Path(args.spice)
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice_part = spice.with_name(f".{spice.name}.part")
    gds_part = layout.write_part(args.gds)
    spice_part.write_text(netlist)
    os.replace(gds_part, args.gds)
    os.replace(spice_part, spice)

    units = sum(1 for role in placement.roles.values() if role.kind != "dummy") // 2
    kind = "common-centroid" if args.centroid else "row-by-row"
    print(f"cdac: {data['bits']}-bit {data.get('kind', 'non-binary')} set, {kind} placement, "
          f"C_T = {units} units a side, {len(placement.dummies())} dummies")
    print(f"  grid {placement.columns} x {placement.rows} positions with the ring, pitch {layout.pitch_x / 1000:.3f} x "
          f"{layout.pitch_y / 1000:.3f} um, at most {layout.most_tracks} group lines under a column")
    print("\n".join(report_lines(placement)))
    width, height = layout.size_um
    print(f"  array {width:.3f} um x {height:.3f} um = {width * height:.1f} um2")
    print(f"cdac: wrote {spice} and {args.gds} in {time.perf_counter() - started:.2f} s")
    return 0
