"""Capacitor array compiler"""

import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from cadris.array import cdac, tiler as cdac_tiler
from cadris.study import weights as weightset

ROOT = Path(__file__).resolve().parent.parent
CAPM = cdac_tiler.LAYERS["capm"]


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def weights_file(folder, bits, split, name=None):
    path = Path(folder) / (name or f"w{bits}.json")
    weightset.save(weightset.weight_set(bits, split), path)
    return path


def compile_to(folder, weights, *options):
    spice, gds = Path(folder) / "cdac.spice", Path(folder) / "cdac.gds"
    done = cadris("compile", "cdac", weights, "--spice", spice, "--gds", gds, *options)
    return done, spice, gds


def instances(spice):
    return [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def w10(tmp_path_factory):
    return weights_file(tmp_path_factory.mktemp("w10"), 10, 2)


@pytest.fixture(scope="module")
def compiled(w10, tmp_path_factory):
    done, spice, gds = compile_to(tmp_path_factory.mktemp("cdac"), w10)
    print(f"compile 10-bit: exit {done.returncode}")
    assert done.returncode == 0, done.stderr
    return done, spice, gds, cdac.place(weightset.load(w10))


# Placement

def test_group_counts_per_side(w10):
    data = weightset.load(w10)
    placement = cdac.place(data)
    for side in cdac.SIDES:
        for role, count in cdac.entities(data, side):
            print(f"{side} {role.label}: {count} units")
            assert len(placement.positions(role)) == count
        assert sum(count for _, count in cdac.entities(data, side)) == data["total_units"]


def test_centroid_offsets_zero(w10):
    placement = cdac.place(weightset.load(w10))
    for role in placement.entities:
        count, dx, dy = placement.offset(role)
        print(f"{role.side} {role.label}: offset ({dx:+.4f}, {dy:+.4f})")
        if count > 1:
            assert (dx, dy) == (0, 0)
        else:
            # One unit can't sit on the centre, which is a dummy column: it takes the nearest place of its side
            assert abs(dx) <= 2 and dy == 0


def test_row_by_row_offsets_nonzero(w10):
    placement = cdac.place(weightset.load(w10), centroid=False)
    offsets = [placement.offset(role) for role in placement.entities]
    print(f"row by row: MSB half A offset {offsets[0][1:]}")
    assert all(abs(dx) + abs(dy) > 0.1 for count, dx, dy in offsets)


def test_odd_halves_and_groups_zero(tmp_path):
    data = weightset.load(weights_file(tmp_path, 8, 2))
    placement = cdac.place(data)
    for role in placement.entities:
        count, dx, dy = placement.offset(role)
        print(f"8-bit {role.side} {role.label}: {count} units, offset ({dx:+.4f}, {dy:+.4f})")
        if count > 1:
            assert dx == pytest.approx(0, abs=1e-12) and dy == pytest.approx(0, abs=1e-12)


def test_dummy_ring_complete(w10):
    placement = cdac.place(weightset.load(w10))
    ring = [(column, row) for column in range(placement.columns) for row in range(placement.rows)
            if column in (0, placement.columns - 1) or row in (0, placement.rows - 1)]
    print(f"ring: {len(ring)} positions of a {placement.columns} x {placement.rows} grid")
    assert len(ring) == 2 * (placement.columns + placement.rows) - 4
    assert all(placement.roles[place] == cdac.Role("dummy", place="ring") for place in ring)


def test_columns_hold_one_side_without_gaps(w10):
    placement = cdac.place(weightset.load(w10))
    for column in range(1, placement.columns - 1):
        side = placement.column_side(column)
        rows = [row for row in range(placement.rows) if placement.roles[column, row].kind != "dummy"]
        assert {placement.roles[column, row].side for row in rows} <= {side}
        if rows:
            assert rows == list(range(rows[0], rows[-1] + 1))
    sides = Counter(placement.column_side(column) for column in range(placement.columns))
    print(f"columns: {sides}")
    assert sides["P"] == sides["N"]


# Netlist and layout

def test_netlist_instances_and_ports(compiled):
    done, spice, _, placement = compiled
    text = spice.read_text()
    rows = instances(spice)
    units = [row for row in rows if row[1] != "VSS"]
    dummies = [row for row in rows if row[1:3] == ["VSS", "VSS"]]
    print(f"netlist: {len(units)} units, {len(dummies)} dummies")
    assert text.startswith("* Capacitor array, written by cadris compile cdac ")
    assert len(rows) == 2 * 546 + len(placement.dummies())
    assert len(units) == 2 * 546 and len(dummies) == len(placement.dummies())
    assert all(row[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=2", "l=2"] for row in rows)
    expected = ("TOPP TOPN BPA1 BPB1 BNA1 BNB1 BPA2 BPB2 BNA2 BNB2 BP3 BN3 BP4 BN4 BP5 BN5 BP6 BN6 BP7 BN7 "
                "BP8 BN8 BP9 BN9 BP10 BN10 BPT BNT VSS")
    assert f".subckt cdac {expected}\n" in text
    counts = Counter((row[1], row[2]) for row in units)
    assert counts["TOPP", "BPA1"] == 128 and counts["TOPN", "BN3"] == 72 and counts["TOPP", "BPT"] == 1


def test_layout_positions_and_labels(compiled):
    _, spice, gds, placement = compiled
    cell = gdstk.read_gds(gds).cells[0]
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == CAPM]
    sizes = {tuple(round(value, 3) for value in polygon.points.max(axis=0) - polygon.points.min(axis=0)) for polygon in capm}
    labels = {label.text for label in cell.labels}
    print(f"layout: {len(capm)} capm, sizes {sizes}, {len(labels)} labels")
    assert len(capm) == placement.columns * placement.rows == len(instances(spice))
    assert sizes == {(2.0, 2.0)}
    assert labels == set(spice.read_text().split(".subckt cdac ")[1].split("\n")[0].split())
    assert "array" in compiled[0].stdout and "um2" in compiled[0].stdout


def test_group_lines_shielded(w10):
    data = weightset.load(w10)
    layout = cdac_tiler.Tiler(cdac_tiler.Geometry(2.0, 2.0), cdac.place(data), cdac.ports(data))
    print(f"lines: at most {layout.most_tracks} under a column, {len(layout.gaps)} under shields, spread columns {sorted(layout.spread)}")
    assert not layout.spread and layout.pitch_x == 3480
    for (column, net), side in layout.gaps.items():
        neighbour = layout.tracks.get(column + side, [])
        assert len(neighbour) <= 6 and not any((column + side, name) in layout.gaps for name in neighbour)


def test_binary_option(w10, tmp_path):
    done, spice, _ = compile_to(tmp_path, w10, "--binary")
    print(f"--binary: exit {done.returncode}")
    assert done.returncode == 0, done.stderr
    units = [row for row in instances(spice) if row[1] != "VSS"]
    assert len(units) == 2 * 512


def test_12bit_set_compiles(tmp_path):
    weights = tmp_path / "w12.json"
    made = cadris("weights", "--bits", 12, "--split-msbs", 2, "-o", weights)
    assert made.returncode == 0, made.stderr
    done, spice, gds = compile_to(tmp_path, weights)
    print(f"12-bit: exit {done.returncode}, {done.stdout.splitlines()[-1] if done.stdout else done.stderr}")
    assert done.returncode == 0, done.stderr
    assert len([row for row in instances(spice) if row[1] != "VSS"]) == 2 * 2185
    assert gds.stat().st_size > 0

    # C_T is odd, so one spare per side is unpaired: the largest odd group keeps the unit opposite it
    placement = cdac.place(weightset.load(weights))
    moved = [(role, dy) for role in placement.entities for count, dx, dy in [placement.offset(role)] if count > 1 and (dx, dy) != (0, 0)]
    print(f"12-bit: offsets off zero {[(role.side, role.label, round(dy, 4)) for role, dy in moved]}")
    assert [(role.side, role.group) for role, _ in moved] == [("P", 3), ("N", 3)]
    assert all(abs(dy) < 0.2 for _, dy in moved)


# Bad input

def bad_cases(folder, good):
    data = json.loads(good.read_text())
    cases = {"missing": folder / "none.json"}
    (folder / "garbled.json").write_text('{"bits": 10,\n')
    cases["garbled"] = folder / "garbled.json"
    for name, change in {
        "inconsistent": lambda d: d["groups"].__setitem__(3, 40),
        "no_unit": lambda d: d.pop("unit"),
        "no_termination": lambda d: d.pop("termination"),
        "narrow": lambda d: d["unit"].__setitem__("w_um", 1.59),
        "wide": lambda d: d["unit"].__setitem__("l_um", 20.01),
        "off_grid": lambda d: d["unit"].__setitem__("w_um", 2.005),
        "text_size": lambda d: d["unit"].__setitem__("w_um", "2"),
        "other_device": lambda d: d["unit"].__setitem__("device", "sky130_fd_pr__cap_mim_m3_2"),
    }.items():
        changed = json.loads(json.dumps(data))
        change(changed)
        (folder / f"{name}.json").write_text(json.dumps(changed))
        cases[name] = folder / f"{name}.json"
    return cases


EXPECTED = {"missing": "no such weights file", "garbled": "not JSON", "inconsistent": "total_units",
            "no_unit": "'unit'", "no_termination": "'termination'", "narrow": "unit.w_um", "wide": "unit.l_um",
            "off_grid": "unit.w_um", "text_size": "unit.w_um", "other_device": "unit.device"}


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_bad_weights_fail_with_one_line(case, w10, tmp_path):
    path = bad_cases(tmp_path, w10)[case]
    done, spice, gds = compile_to(tmp_path / "out", path)
    print(f"{case}: exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and done.stdout == ""
    assert str(path) in done.stderr and EXPECTED[case] in done.stderr
    assert not (tmp_path / "out").exists()


def test_limits_just_inside_compile(w10, tmp_path):
    data = json.loads(w10.read_text())
    data["unit"]["w_um"], data["unit"]["l_um"] = 1.6, 2.01
    path = tmp_path / "edge.json"
    path.write_text(json.dumps(data))
    done, spice, _ = compile_to(tmp_path, path)
    print(f"w 1.6 um, l 2.01 um: exit {done.returncode}")
    assert done.returncode == 0, done.stderr
    assert all(row[4:] == ["w=1.6", "l=2.01"] for row in instances(spice))


def test_fractional_units_refused(tmp_path):
    paper = tmp_path / "paper.json"
    weightset.save(weightset.paper()[0], paper)
    done, _, _ = compile_to(tmp_path / "out", paper)
    print(f"paper set: {done.stderr.strip()}")
    assert done.returncode == 2 and "not a whole number of units" in done.stderr
    assert not (tmp_path / "out").exists()
