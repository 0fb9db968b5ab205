"""Capacitor array layout check"""

import collections
import os
import sys
import tempfile
import time
from pathlib import Path

import gdstk
import numpy as np

from cadris.array import cdac, tiler as cdac_tiler
from cadris.files import InputError, read_text

CONDUCTORS = ("met1", "met2", "met3", "capm", "met4", "met5")
VIAS = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
DRAWN = {pair: name for name, pair in cdac_tiler.LAYERS.items()}
LABELLED = {cdac_tiler.LAYERS[name][0]: name for name in ("met1", "met2", "met3", "met4", "met5")}
BUCKET = 5000
FIGURES = ("dummies_missing", "shields_missing", "groups_wrong", "unshielded_um", "shielded_share")
SHOWN = 12
EXIT = cdac_tiler.EXIT_PAST + cdac_tiler.VIA4 // 2 + cdac_tiler.VIA4_M4


class Undecided(Exception):
    """The layout can't be judged, so the check fails without figures."""


# Intervals

def merged(pieces):
    out = []
    for low, high in sorted(pieces):
        if out and low <= out[-1][1]:
            out[-1][1] = max(out[-1][1], high)
        else:
            out.append([low, high])
    return [tuple(piece) for piece in out]


def clipped(pieces, low, high):
    return [(max(a, low), min(b, high)) for a, b in pieces if min(b, high) > max(a, low)]


def intersected(first, second):
    out, i, j = [], 0, 0
    while i < len(first) and j < len(second):
        low, high = max(first[i][0], second[j][0]), min(first[i][1], second[j][1])
        if high > low:
            out.append((low, high))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return out


def uncovered(low, high, covered):
    out, at = [], low
    for a, b in merged(clipped(covered, low, high)):
        if a > at:
            out.append((at, a))
        at = max(at, b)
    return out + [(at, high)] * (high > at)


def length(pieces):
    return sum(b - a for a, b in pieces)


def um(value):
    return f"{value / 1000:.3f}"


def spans(pieces):
    shown = ", ".join(f"{um(a)} to {um(b)}" for a, b in pieces[:3])
    return shown + f" and {len(pieces) - 3} more" * (len(pieces) > 3)


# Reading

def read_cell(path):
    """The flattened cell cdac of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")

    # gdstk writes its complaint to the C stderr; catch it so the error stays one line
    sys.stderr.flush()
    saved = os.dup(2)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 2)
        try:
            library = gdstk.read_gds(str(path), unit=1e-6)
        except (OSError, RuntimeError):
            library = None
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        caught.seek(0)
        said = caught.read().decode(errors="replace").strip()
    if library is None:
        reason = said.splitlines()[-1].replace("[GDSTK] ", "").rstrip(".") if said else "unreadable"
        raise InputError(f"{path}: not a readable GDS file ({reason})")
    cells = {cell.name: cell for cell in library.cells}
    if "cdac" not in cells:
        raise InputError(f"{path}: no cell cdac (cells: {', '.join(sorted(cells)) or 'none'})")
    return cells["cdac"].flatten()


def rectangle(polygon, layer):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    box = tuple(int(round(value * 1000)) for value in (x1, y1, x2, y2))
    if len(polygon.points) != 4 or abs(polygon.area() - (x2 - x1) * (y2 - y1)) > 1e-6:
        raise Undecided(f"a {layer} polygon at ({um(box[0])}, {um(box[1])}) um is not a rectangle, which this check does not trace")
    return box


def touching(a, b):
    dx, dy = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def overlapping(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


class Trace:
    """Rectangles of the conducting and via layers, joined into nets, and the labels on them."""

    def __init__(self, cell):
        self.boxes, self.layers = [], []
        self.index = collections.defaultdict(lambda: collections.defaultdict(list))
        polygons = list(cell.polygons) + [polygon for path in cell.paths for polygon in path.to_polygons()]
        for polygon in polygons:
            layer = DRAWN.get((polygon.layer, polygon.datatype))
            if layer is None:
                continue
            box = rectangle(polygon, layer)
            number = len(self.boxes)
            self.boxes.append(box)
            self.layers.append(layer)
            for bucket in self._buckets(box):
                self.index[layer][bucket].append(number)
        self.parent = list(range(len(self.boxes)))
        self.sheet = list(range(len(self.boxes)))
        self._join()
        self.labels = collections.defaultdict(set)
        for label in cell.labels:
            layer = LABELLED.get(label.layer)
            if layer is None:
                continue
            x, y = (int(round(value * 1000)) for value in label.origin)
            held = [number for number in self.near(layer, (x, y, x, y)) if inside((x, y, x, y), self.boxes[number])]
            if held:
                self.labels[self.net(held[0])].add(label.text)

    @staticmethod
    def _buckets(box):
        for bx in range(box[0] // BUCKET, box[2] // BUCKET + 1):
            for by in range(box[1] // BUCKET, box[3] // BUCKET + 1):
                yield bx, by

    def near(self, layer, box):
        found = set()
        table = self.index[layer]
        for bucket in self._buckets(box):
            found.update(table.get(bucket, ()))
        return sorted(found)

    def on(self, layer):
        return [number for number, name in enumerate(self.layers) if name == layer]

    @staticmethod
    def _find(parent, number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    def _union(self, first, second, same_layer):
        for parent in (self.parent, self.sheet) if same_layer else (self.parent,):
            a, b = self._find(parent, first), self._find(parent, second)
            if a != b:
                parent[max(a, b)] = min(a, b)

    def net(self, number):
        return self._find(self.parent, number)

    def piece(self, number):
        """The shape's own layer component, without the vias."""
        return self._find(self.sheet, number)

    def _join(self):
        # Join touching shapes of one layer
        for layer in CONDUCTORS:
            for number in self.on(layer):
                box = self.boxes[number]
                for other in self.near(layer, box):
                    if other > number and touching(box, self.boxes[other]):
                        self._union(number, other, True)

        # Join vias to the layers above and below. A via3 that lands on capm takes the top plate, not met3.
        for via, (below, above) in VIAS.items():
            for number in self.on(via):
                box = self.boxes[number]
                lower = [other for other in self.near("capm", box) if overlapping(box, self.boxes[other])] if via == "via3" else []
                lower = lower or [other for other in self.near(below, box) if overlapping(box, self.boxes[other])]
                upper = [other for other in self.near(above, box) if overlapping(box, self.boxes[other])]
                for other in lower + upper:
                    self._union(number, other, False)

    def names(self, net):
        """The net's port name, None when it has no label, or NAME+NAME when labels meet."""
        found = self.labels.get(net, set())
        return "+".join(sorted(found)) if found else None


# Grid

class Grid:
    """Unit capms by grid position. The lower left ring unit is centred on the origin, as the tiler draws it."""

    def __init__(self, trace, size, pitch_y, gds):
        self.trace = trace
        self.w, self.l = size
        capms = trace.on("capm")
        self.units = [number for number in capms if self._size(number) == size]
        self.odd = [number for number in capms if self._size(number) != size]
        if not self.units:
            raise InputError(f"{gds}: holds no capm of the unit's {self.w / 1000:g} x {self.l / 1000:g} um")
        self.pitch_x = self._pitch([self._centre(number)[0] for number in self.units])
        self.pitch_y = pitch_y
        self.at, self.columns = {}, collections.defaultdict(list)
        for number in self.units:
            x, y = self._centre(number)
            if x % self.pitch_x == 0 and y % self.pitch_y == 0:
                self.at[x // self.pitch_x, y // self.pitch_y] = number
                self.columns[x // self.pitch_x].append(number)

    def _size(self, number):
        x1, y1, x2, y2 = self.trace.boxes[number]
        return x2 - x1, y2 - y1

    def _centre(self, number):
        x1, y1, x2, y2 = self.trace.boxes[number]
        return (x1 + x2) // 2, (y1 + y2) // 2

    def _pitch(self, xs):
        steps = collections.Counter(np.diff(sorted(set(xs))).tolist())
        if not steps:
            return cdac_tiler.Geometry(self.w / 1000, self.l / 1000).pitch_x
        return steps.most_common(1)[0][0]

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return row * self.pitch_y


# Checks

class Check:
    def __init__(self, trace, grid, data, placement):
        self.trace, self.grid, self.data, self.placement = trace, grid, data, placement
        self.g = cdac_tiler.Geometry(grid.w / 1000, grid.l / 1000)
        vss = [net for net, names in trace.labels.items() if "VSS" in names]
        if not vss:
            raise Undecided("no VSS label lies on a drawn shape, so the supply net is unknown")
        self.vss = vss[0]
        self.low = grid.y(0) + self.g.plate_bottom
        self.high = grid.y(placement.rows - 1) + self.g.plate_top
        self.figures, self.lines = {}, []

    def shapes(self, layer, box, test=overlapping):
        return [number for number in self.trace.near(layer, box) if test(box, self.trace.boxes[number])]

    def plate(self, capm):
        """The met3 bottom plate under a capm, or None."""
        box = self.trace.boxes[capm]
        plates = [number for number in self.shapes("met3", box) if inside(box, self.trace.boxes[number])]
        return plates[0] if plates else None

    def report(self, name, value, faults, heading):
        self.figures[name] = value
        self.lines.append(heading)
        self.lines += [f"    {line}" for line in faults[:SHOWN]]
        if len(faults) > SHOWN:
            self.lines.append(f"    and {len(faults) - SHOWN} more")

    def run(self):
        self.shields()
        self.dummies()
        self.groups()
        self.straps()
        return self

    # Shield straps, one in every gap between columns, bottom ring to top ring
    def shields(self):
        trace, grid = self.trace, self.grid
        self.shield_pieces = set()
        faults = []
        gaps = self.placement.columns - 1
        for column in range(gaps):
            middle = grid.x(column) + grid.pitch_x // 2
            strap = (middle - cdac_tiler.SHIELD // 2, self.low, middle + cdac_tiler.SHIELD // 2, self.high)
            gap = (grid.x(column) + self.g.plate_x, self.low, grid.x(column + 1) - self.g.plate_x, self.high)
            own = [number for number in self.shapes("met4", gap) if gap[0] <= trace.boxes[number][0] and trace.boxes[number][2] <= gap[2]]
            self.shield_pieces.update(trace.piece(number) for number in own if trace.net(number) == self.vss)
            cover = [(trace.boxes[number][1], trace.boxes[number][3]) for number in self.shapes("met4", strap)
                     if trace.net(number) == self.vss and trace.boxes[number][0] <= strap[0] and trace.boxes[number][2] >= strap[2]]
            open_spans = uncovered(self.low, self.high, cover)
            name = f"gap {column}|{column + 1} (x = {um(middle)} um)"
            if not own:
                faults.append(f"shield in {name}: missing")
            elif not any(trace.net(number) == self.vss for number in own):
                faults.append(f"shield in {name}: not on VSS")
            elif open_spans:
                faults.append(f"shield in {name}: broken, {um(length(open_spans))} um open at y = {spans(open_spans)} um")
        self.report("shields_missing", len(faults), faults, f"  shields: {gaps} gaps, {gaps - len(faults)} whole straps")

    # Dummies, each a unit with both plates on VSS
    def dummies(self):
        trace, left, right = self.trace, self.grid.x(0) - self.g.plate_x, self.grid.x(self.placement.columns - 1) + self.g.plate_x
        self.strip_pieces = {trace.piece(number) for number in trace.on("met2") if trace.boxes[number][0] <= left
                             and trace.boxes[number][2] >= right and trace.net(number) == self.vss}
        places = sorted(self.placement.dummies())
        faults = [f"dummy {place} ({self.placement.roles[place].place}): {fault}" for place in places
                  if (fault := self.dummy_fault(place))]
        self.report("dummies_missing", len(faults), faults, f"  dummies: {len(places)} needed, {len(places) - len(faults)} sound")

    def dummy_fault(self, place):
        trace, grid = self.trace, self.grid
        capm = grid.at.get(place)
        if capm is None:
            return f"missing, no unit centred at ({um(grid.x(place[0]))}, {um(grid.y(place[1]))}) um"
        plate = self.plate(capm)
        if plate is None:
            return "broken, no met3 bottom plate under the unit"

        # Top plate through via3 to a met4 plate joined to the shields
        vias = self.shapes("via3", trace.boxes[capm])
        tops = [number for via in vias for number in self.shapes("met4", trace.boxes[via])]
        if not tops:
            return "broken, the top plate has no via3 to met4"
        if not any(trace.piece(number) in self.shield_pieces for number in tops):
            return "broken, its met4 top plate is not joined to the shields"

        # Bottom plate through its tab via2 to the met2 VSS strips
        lands = [number for via in self.shapes("via2", trace.boxes[plate]) for number in self.shapes("met2", trace.boxes[via])]
        if not any(trace.piece(number) in self.strip_pieces for number in lands):
            return "broken, the bottom plate has no via2 to the VSS strips"
        if trace.net(capm) != self.vss or trace.net(plate) != self.vss:
            return "broken, its plates are not on the VSS net"
        return ""

    # Units of each group, counted by the ports that their plates reach
    def groups(self):
        trace, grid = self.trace, self.grid
        found = collections.Counter()
        for capm in grid.units:
            plate = self.plate(capm)
            found[trace.names(trace.net(capm)), plate is not None and trace.names(trace.net(plate)) or None] += 1
        needed = {(f"TOP{role.side}", role.bottom): (role, count) for side in cdac.SIDES for role, count in cdac.entities(self.data, side)}
        faults = []
        for key, (role, count) in needed.items():
            if found[key] != count:
                faults.append(f"{role.label} on side {role.side} ({key[1]} under {key[0]}): {found[key]} units, "
                              f"the weights file gives {count}")
        for key, count in sorted(found.items(), key=str):
            if key not in needed and key != ("VSS", "VSS"):
                faults.append(f"{count} units with the top plate on {key[0] or 'an unlabelled net'} and the bottom plate on "
                              f"{key[1] or 'an unlabelled net'}, which no group of the weights file has")
        for capm in grid.odd:
            x1, y1, x2, y2 = trace.boxes[capm]
            faults.append(f"capm at ({um(x1)}, {um(y1)}) um is {um(x2 - x1)} x {um(y2 - y1)} um, not the unit's size")
        self.counted = sum(count for key, count in found.items() if key in needed)
        self.report("groups_wrong", len(faults), faults,
                    f"  groups: {len(needed)} needed, {sum(found[key] == count for key, (_, count) in needed.items())} with the weights "
                    f"file's count, {self.counted} units traced to their ports")

    # Top-plate straps, walked from end to end
    def straps(self):
        trace, grid, placement = self.trace, self.grid, self.placement
        spacing = grid.pitch_x // 2 - cdac_tiler.STRAP // 2 - cdac_tiler.SHIELD // 2
        walked = shielded = exempt = 0
        worst, faults, count = 0, [], 0
        for column in range(placement.columns):
            side = placement.column_side(column)
            if not side or all(placement.roles[column, row].kind == "dummy" for row in range(placement.rows)):
                continue
            x = grid.x(column)
            left, right = x - cdac_tiler.STRAP // 2, x + cdac_tiler.STRAP // 2
            line = (x, self.low - grid.pitch_y, x, self.high + grid.pitch_y)
            pieces = collections.defaultdict(list)
            for number in self.shapes("met4", line, touching):
                if trace.net(number) != self.vss:
                    pieces[trace.net(number)].append(number)
            for net, shapes in pieces.items():
                count += 1
                extent = merged((trace.boxes[number][1], trace.boxes[number][3]) for number in shapes)
                low, high = extent[0][0], extent[-1][1]
                units = [capm for capm in grid.columns[column] if trace.net(capm) == net]
                plates = [plate for capm in units if (plate := self.plate(capm)) is not None]

                # Leave out the exit pad past the last unit, and no more
                window = []
                if units and side == "P":
                    end = max(trace.boxes[capm][3] for capm in units)
                    window = [(end, end + EXIT)]
                elif units:
                    end = min(trace.boxes[capm][1] for capm in units)
                    window = [(end - EXIT, end)]
                body = [piece for a, b in extent for piece in uncovered(a, b, window)]
                exempt += length(extent) - length(body)

                # Find VSS beside and beneath
                band_left = (left - spacing, low, left, high)
                band_right = (right, low, right + spacing, high)
                beside = [[(trace.boxes[number][1], trace.boxes[number][3]) for number in self.shapes("met4", band, touching)
                           if trace.net(number) == self.vss] for band in (band_left, band_right)]
                under = [(trace.boxes[number][1], trace.boxes[number][3]) for number in self.shapes("met2", (left, low, right, high))
                         if trace.net(number) == self.vss and trace.boxes[number][0] <= left and trace.boxes[number][2] >= right]
                under += [(trace.boxes[plate][1], trace.boxes[plate][3]) for plate in plates
                          if trace.boxes[plate][0] <= left and trace.boxes[plate][2] >= right]
                covered = intersected(intersected(merged(beside[0]), merged(beside[1])), merged(under))
                bare = [piece for a, b in body for piece in uncovered(a, b, covered)]
                walked += length(body)
                shielded += length(body) - length(bare)
                if bare:
                    worst = max(worst, length(bare))
                    name = trace.names(net) or "an unlabelled net"
                    faults.append(f"strap of column {column} ({name}): {um(length(bare))} um unshielded at y = {spans(bare)} um")
        share = 100 * shielded / walked if walked else 0.0
        self.report("unshielded_um", worst / 1000, faults,
                    f"  straps: {count} walked over {um(walked)} um, {share:.2f} % shielded, {um(walked - shielded)} um unshielded, "
                    f"{um(exempt)} um of exits exempt")
        self.figures["shielded_share"] = share
        if not walked:
            raise Undecided("no top-plate strap was found to walk")


# Extracted netlist

def netlist_units(path, size):
    """MiM capacitors of the unit's size in an extracted netlist."""
    path = Path(path)
    text = read_text(path, "netlist", errors="replace")
    count = 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.lower().split()
        if not words or words[0][0] not in "xc" or cdac.UNIT_DEVICE not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            drawn = tuple(nm_of(values[key]) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise InputError(f"{path}: '{line.strip()}' has no plain w and l") from None
        count += drawn == size
    return count


def nm_of(text):
    scale = {"u": 1, "n": 1e-3, "m": 1e3}.get(text[-1], None)
    value = float(text[:-1]) * scale if scale else float(text)
    return int(round(value * 1000))


# Command

def check_command(args):
    started = time.perf_counter()
    data, (w_um, l_um) = cdac.read_weights(args.weights, args.binary)
    placement = cdac.place(data, centroid=args.centroid)
    size = (cdac_tiler.nm(w_um), cdac_tiler.nm(l_um))
    cell = read_cell(args.gds)
    try:
        trace = Trace(cell)
        grid = Grid(trace, size, cdac_tiler.Geometry(w_um, l_um).pitch_y, args.gds)
        if args.netlist and (extracted := netlist_units(args.netlist, size)) != len(grid.units):
            raise InputError(f"{args.netlist}: {extracted} capacitors of the unit's size, and {args.gds} holds {len(grid.units)}")
        print(f"cdac check: {args.gds} against {args.weights}")
        print(f"  grid {placement.columns} x {placement.rows} positions (column, row) from the lower left, pitch {um(grid.pitch_x)} x {um(grid.pitch_y)} um, "
              f"{len(trace.boxes)} shapes traced into {len({trace.net(number) for number in range(len(trace.boxes))})} nets")
        check = Check(trace, grid, data, placement).run()
    except Undecided as reason:
        print(f"cdac check: can't decide: {reason}")
        print("cdac check: FAIL")
        return 1

    # Print the findings, then the figures that signoff reads
    print("\n".join(check.lines))
    for name in FIGURES:
        value = check.figures[name]
        print(f"{name} = {value:.2f}" if name == "shielded_share" else f"{name} = {value:g}")
    failed = any(check.figures[name] for name in FIGURES[:4])
    print(f"cdac check: {'FAIL' if failed else 'pass'} in {time.perf_counter() - started:.2f} s")
    return int(failed and not args.figures)
