"""Capacitor array layout check"""

import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from cadris.array import cdac, tiler as cdac_tiler
from cadris.study import weights as weightset

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def check(gds, weights, *options):
    done = cadris("check", "cdac", gds, weights, *options)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    last = (done.stdout.strip().splitlines() or [done.stderr.strip()])[-1]
    print(f"check {Path(gds).name}: exit {done.returncode}, {last}")
    return done, figures


class Array:
    """A compiled array and what the tiler knows of it, to damage its GDS by position."""

    def __init__(self, folder, bits):
        self.folder = folder
        self.weights = folder / f"w{bits}.json"
        made = cadris("weights", "--bits", bits, "--split-msbs", 2, "-o", self.weights)
        assert made.returncode == 0, made.stderr
        self.gds = folder / "cdac.gds"
        done = cadris("compile", "cdac", self.weights, "--spice", folder / "cdac.spice", "--gds", self.gds)
        print(f"compile {bits}-bit: exit {done.returncode}")
        assert done.returncode == 0, done.stderr
        data = weightset.load(self.weights)
        self.data, self.placement = data, cdac.place(data)
        size = cdac.unit_size(data, "weights")
        self.tiler = cdac_tiler.Tiler(cdac_tiler.Geometry(*size), self.placement, cdac.ports(data))

    def damaged(self, name, change):
        """Write a copy of the GDS with change(cell, array) applied."""
        library = gdstk.read_gds(self.gds, unit=1e-6)
        cell = next(cell for cell in library.cells if cell.name == "cdac")
        change(cell, self)
        path = self.folder / f"{name}.gds"
        library.write_gds(path)
        return path


def box(polygon):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return tuple(int(round(value * 1000)) for value in (x1, y1, x2, y2))


def shapes(cell, layer, test):
    pair = cdac_tiler.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pair and test(box(polygon))]


def rect(layer, x1, y1, x2, y2):
    number, datatype = cdac_tiler.LAYERS[layer]
    return gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000), layer=number, datatype=datatype)


def capm_at(cell, array, place):
    x, y = array.tiler.x(place[0]), array.tiler.y(place[1])
    found = shapes(cell, "capm", lambda b: (b[0] + b[2]) // 2 == x and (b[1] + b[3]) // 2 == y)
    assert len(found) == 1
    return found[0]


def shield_of(cell, array, column):
    middle = array.tiler.x(column) + array.tiler.pitch_x // 2
    found = shapes(cell, "met4", lambda b: b[0] == middle - cdac_tiler.SHIELD // 2 and b[2] == middle + cdac_tiler.SHIELD // 2)
    assert len(found) == 1
    return found[0]


def interior_gap(array):
    return array.placement.half_width - 1


# Damage

def remove_ring_dummy(cell, array):
    place = (0, array.placement.rows // 2)
    capm = capm_at(cell, array, place)
    plate = shapes(cell, "met3", lambda b: b[0] <= box(capm)[0] and b[2] >= box(capm)[2] and b[1] <= box(capm)[1] and b[3] >= box(capm)[3])
    cell.remove(capm, *plate)


def detach_dummy_top(cell, array):
    """Narrow the met4 top plate of a centre dummy so that it reaches neither shield."""
    place = (array.placement.half_width + 1, array.placement.rows // 2)
    x, y = array.tiler.x(place[0]), array.tiler.y(place[1])
    plate = shapes(cell, "met4", lambda b: b[0] < x < b[2] and b[1] < y < b[3] and b[2] - b[0] < array.tiler.pitch_x + cdac_tiler.SHIELD + 10)
    assert len(plate) == 1
    x1, y1, x2, y2 = box(plate[0])
    cell.remove(plate[0])
    cell.add(rect("met4", x1 + cdac_tiler.SHIELD + 10, y1, x2 - cdac_tiler.SHIELD - 10, y2))
    array.broken = place


def drop_dummy_tab(cell, array):
    """Remove the via2 that ties a spare dummy's bottom plate to the VSS strips."""
    place = min(place for place in array.placement.dummies() if array.placement.roles[place].place == "spare")
    x, y = array.tiler.x(place[0]), array.tiler.y(place[1])
    tab = y + array.tiler.g.tab_y
    via = shapes(cell, "via2", lambda b: (b[1] + b[3]) // 2 == tab and x - array.tiler.pitch_x // 2 < b[0] < x + array.tiler.pitch_x // 2)
    assert len(via) == 1
    cell.remove(via[0])
    array.broken = place


def remove_unit(cell, array):
    """Remove one unit of group 3 on side P, its capm and the via3 on it. A via3 left behind would land on met3."""
    role = cdac.Role("group", "P", 3)
    capm = capm_at(cell, array, sorted(array.placement.positions(role))[0])
    x1, y1, x2, y2 = box(capm)
    cell.remove(capm, *shapes(cell, "via3", lambda b: x1 <= b[0] and b[2] <= x2 and y1 <= b[1] and b[3] <= y2))


def move_unit(cell, array):
    """Move one unit of group 4 on side N to the line of another group under the same column."""
    tiler, g = array.tiler, array.tiler.g
    role = cdac.Role("group", "N", 4)
    column, row = next(place for place in sorted(array.placement.positions(role))
                       if len([net for net in tiler.tracks[place[0]] if (place[0], net) not in tiler.gaps]) > 1)
    nets = [net for net in tiler.tracks[column] if (column, net) not in tiler.gaps]
    other = next(net for net in nets if net != role.bottom)
    tab = tiler.y(row) + g.tab_y
    old, new = tiler.track_x(column, role.bottom), tiler.track_x(column, other)
    jog = shapes(cell, "met2", lambda b: b[1] == tab - cdac_tiler.JOG // 2 and b[0] <= old <= b[2] and abs(b[0] - tiler.x(column)) < tiler.pitch_x)
    via = shapes(cell, "via1", lambda b: (b[0] + b[2]) // 2 == old and (b[1] + b[3]) // 2 == tab)
    assert len(jog) == 1 and len(via) == 1
    (x1, _, x2, _), half = box(jog[0]), cdac_tiler.VIA1 // 2
    cell.remove(jog[0], via[0])
    cell.add(rect("met2", min(x1, new - cdac_tiler.JOG_PAST), tab - cdac_tiler.JOG // 2, max(x2, new + cdac_tiler.JOG_PAST), tab + cdac_tiler.JOG // 2))
    cell.add(rect("via1", new - half, tab - half, new + half, tab + half))
    array.moved = (role, other)


def shift_shield(cell, array):
    """Move the interior shield 10 nm toward the centre, past the drawn spacing from the strap on its left."""
    x1, y1, x2, y2 = box(strap := shield_of(cell, array, interior_gap(array)))
    cell.remove(strap)
    cell.add(rect("met4", x1 + 10, y1, x2 + 10, y2))


def remove_interior_shield(cell, array):
    cell.remove(shield_of(cell, array, interior_gap(array)))


def remove_edge_shield(cell, array):
    cell.remove(shield_of(cell, array, 0))


def break_shield(cell, array):
    """Cut the interior shield 10 nm wide at the centre row, where its neighbours hold units."""
    strap = shield_of(cell, array, interior_gap(array))
    x1, y1, x2, y2 = box(strap)
    middle = array.tiler.y(array.placement.rows // 2)
    cell.remove(strap)
    cell.add(rect("met4", x1, y1, x2, middle), rect("met4", x1, middle + 10, x2, y2))


def cut_strip(cell, array):
    """Slit the VSS strip above the centre row 10 nm across, under the strap of the column left of the centre only."""
    g, tiler = array.tiler.g, array.tiler
    bottom = tiler.y(array.placement.rows // 2) + g.plate_top
    strip = shapes(cell, "met2", lambda b: b[1] == bottom and b[3] == bottom + cdac_tiler.STRIP)
    assert len(strip) == 1
    x1, y1, x2, y2 = box(strip[0])
    x, middle = tiler.x(array.placement.half_width), (y1 + y2) // 2
    cell.remove(strip[0])
    cell.add(rect("met2", x1, y1, x - 400, y2), rect("met2", x + 400, y1, x2, y2))
    cell.add(rect("met2", x - 400, y1, x + 400, middle - 5), rect("met2", x - 400, middle + 5, x + 400, y2))


# Arrays

@pytest.fixture(scope="module", params=[10, 12])
def array(request, tmp_path_factory):
    return Array(tmp_path_factory.mktemp(f"w{request.param}"), request.param)


def test_clean_array_passes(array):
    done, figures = check(array.gds, array.weights)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures == {"dummies_missing": 0, "shields_missing": 0, "groups_wrong": 0, "unshielded_um": 0, "shielded_share": 100}
    assert f"dummies: {len(array.placement.dummies())} needed, {len(array.placement.dummies())} sound" in done.stdout


def test_ring_one_dummy_short(array):
    done, figures = check(array.damaged("ring_short", remove_ring_dummy), array.weights)
    place = (0, array.placement.rows // 2)
    assert done.returncode == 1
    assert figures["dummies_missing"] == 1
    assert f"dummy {place} (ring): missing" in done.stdout


@pytest.mark.parametrize("damage, says", [(detach_dummy_top, "not joined to the shields"), (drop_dummy_tab, "no via2 to the VSS strips")])
def test_broken_dummy(array, damage, says):
    done, figures = check(array.damaged(damage.__name__, damage), array.weights)
    role = array.placement.roles[array.broken]
    assert done.returncode == 1
    assert figures["dummies_missing"] == 1
    assert f"dummy {array.broken} ({role.place}): broken, " in done.stdout and says in done.stdout


def test_group_one_unit_short(array):
    done, figures = check(array.damaged("unit_short", remove_unit), array.weights)
    assert done.returncode == 1
    assert figures["groups_wrong"] == 1
    assert re.search(r"group 3 on side P \(BP3 under TOPP\): (\d+) units", done.stdout)
    found, needed = map(int, re.search(r"group 3 on side P .*: (\d+) units, the weights file gives (\d+)", done.stdout).groups())
    assert found == needed - 1


def test_group_one_unit_moved(array):
    path = array.damaged("unit_moved", move_unit)
    role, other = array.moved
    done, figures = check(path, array.weights)
    assert done.returncode == 1
    assert figures["groups_wrong"] == 2
    counts = dict(re.findall(r"\((B\w+) under TOP\w\): (\d+) units, the weights file gives", done.stdout))
    needed = {bottom: count for entity, count in cdac.entities(array.data, "N") for bottom in [entity.bottom]}
    print(f"moved a unit from {role.bottom} to {other}: {counts}")
    assert int(counts[role.bottom]) == needed[role.bottom] - 1
    assert int(counts[other]) == needed[other] + 1


def test_interior_shield_removed(array):
    done, figures = check(array.damaged("interior_shield", remove_interior_shield), array.weights)
    gap = interior_gap(array)
    assert done.returncode == 1
    assert figures["shields_missing"] == 1 and figures["unshielded_um"] > 0
    assert f"shield in gap {gap}|{gap + 1} " in done.stdout and ": missing" in done.stdout
    print(f"share {figures['shielded_share']} %")


def test_edge_shield_removed(array):
    done, figures = check(array.damaged("edge_shield", remove_edge_shield), array.weights)
    assert done.returncode == 1
    assert figures["shields_missing"] == 1 and figures["unshielded_um"] > 0
    assert "shield in gap 0|1 " in done.stdout
    print(f"share {figures['shielded_share']} %, dummies_missing {figures['dummies_missing']}")


def test_shield_broken_in_middle(array):
    done, figures = check(array.damaged("broken_shield", break_shield), array.weights)
    gap = interior_gap(array)
    assert done.returncode == 1
    assert figures["shields_missing"] == 1
    assert re.search(rf"shield in gap {gap}\|{gap + 1} .*: broken, 0\.010 um open", done.stdout)


def test_shield_off_its_line(array):
    done, figures = check(array.damaged("shifted_shield", shift_shield), array.weights)
    gap = interior_gap(array)
    assert done.returncode == 1
    assert figures["shields_missing"] == 1 and figures["unshielded_um"] > 0
    assert re.search(rf"shield in gap {gap}\|{gap + 1} .*: broken", done.stdout)
    assert f"strap of column {gap} (" in done.stdout


def test_strip_cut_under_strap(array):
    done, figures = check(array.damaged("strip_cut", cut_strip), array.weights)
    assert done.returncode == 1
    assert figures["unshielded_um"] == 0.01 and figures["shields_missing"] == 0
    assert f"strap of column {array.placement.half_width} (TOPP): 0.010 um unshielded" in done.stdout


def test_figures_option_exits_zero_when_decided(array):
    done, figures = check(array.damaged("interior_shield", remove_interior_shield), array.weights, "--figures")
    assert done.returncode == 0 and figures["shields_missing"] == 1


# Netlist and undecided layouts

@pytest.fixture(scope="module")
def w10(tmp_path_factory):
    return Array(tmp_path_factory.mktemp("w10_inputs"), 10)


def test_netlist_count_agrees(w10):
    done, figures = check(w10.gds, w10.weights, "--netlist", w10.folder / "cdac.spice")
    assert done.returncode == 0 and figures["groups_wrong"] == 0


def test_netlist_count_differs(w10):
    spice = w10.folder / "short.spice"
    lines = (w10.folder / "cdac.spice").read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("XD_")))
    spice.write_text("\n".join(lines) + "\n")
    done, _ = check(w10.gds, w10.weights, "--netlist", spice)
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and str(spice) in done.stderr


@pytest.mark.parametrize("options", [["--binary"], ["--no-centroid"]])
def test_other_compile_options_pass(w10, options):
    gds = w10.folder / f"cdac{options[0]}.gds"
    done = cadris("compile", "cdac", w10.weights, *options, "--spice", w10.folder / f"cdac{options[0]}.spice", "--gds", gds)
    assert done.returncode == 0, done.stderr
    done, figures = check(gds, w10.weights, *options)
    assert done.returncode == 0, done.stdout
    assert not any(figures[name] for name in ("dummies_missing", "shields_missing", "groups_wrong", "unshielded_um"))


def test_no_vss_label_cannot_decide(w10):
    def unlabel(cell, array):
        cell.remove(*[label for label in cell.labels if label.text == "VSS"])

    done, figures = check(w10.damaged("no_vss", unlabel), w10.weights, "--figures")
    assert done.returncode == 1 and not figures
    assert "can't decide" in done.stdout


# Bad input

def bad_inputs(array):
    folder = array.folder
    cases = {"missing_gds": (folder / "none.gds", array.weights, "no such GDS file")}
    garbled = folder / "garbled.gds"
    garbled.write_bytes(array.gds.read_bytes()[:len(array.gds.read_bytes()) // 2])
    cases["garbled_gds"] = (garbled, array.weights, "not a readable GDS file")
    library = gdstk.read_gds(array.gds)
    library.cells[0].name = "array"
    library.write_gds(folder / "other_cell.gds")
    cases["no_cell"] = (folder / "other_cell.gds", array.weights, "no cell cdac")
    cases["missing_weights"] = (array.gds, folder / "none.json", "no such weights file")
    data = json.loads(array.weights.read_text())
    data["groups"][3] += 1
    (folder / "inconsistent.json").write_text(json.dumps(data))
    cases["inconsistent_weights"] = (array.gds, folder / "inconsistent.json", "total_units")
    return cases


@pytest.mark.parametrize("case", ["missing_gds", "garbled_gds", "no_cell", "missing_weights", "inconsistent_weights"])
def test_bad_input_fails_with_one_line(case, w10):
    gds, weights, says = bad_inputs(w10)[case]
    done, _ = check(gds, weights)
    print(f"{case}: {done.stderr.strip()}")
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    named = gds if case.endswith(("gds", "cell")) else weights
    assert str(named) in done.stderr and says in done.stderr
