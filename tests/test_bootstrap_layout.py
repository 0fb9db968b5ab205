"""Layouts of the top-plate switch and its bootstrap"""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "bootstrap.tcl"
SIZES = ROOT / "cells" / "drivers.sizes.json"

PORTS = {"sar_switch": ["TOP", "VCM", "G", "VSS"], "sar_bootstrap": ["S", "SB", "EN", "VCM", "G", "VDD", "VSS"]}
# Largest width and height of each cell (um), which sar_core's floorplan leaves for it
ENVELOPES = {"sar_switch": (12.0, 9.0), "sar_bootstrap": (17.5, 34.0)}
LANDING = 3.0
TOP_CLEARANCE = 0.5

MET2 = (69, 20)
MET2_TEXT = (69, 5)
# Landing zones must be free of met3, capm and met4
LANDING_LAYERS = [(70, 20), (89, 44), (71, 20)]
# Everything of the switch above met2: via2, met3, via3, met4, via4, met5, capm, cap2m
ABOVE_MET2 = [(69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44), (97, 44)]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH, so the layouts can't be built")
    magicrc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        pytest.fail(f"no magicrc at {magicrc}; set PDK_ROOT")

    folder = tmp_path_factory.mktemp("bootstrap")
    work = folder / "magic"
    work.mkdir()
    paths = {name: folder / f"{name}.gds" for name in PORTS}
    env = dict(os.environ, DRIVERS_SIZES=str(SIZES), SWITCH_GDS=str(paths["sar_switch"]),
               BOOTSTRAP_GDS=str(paths["sar_bootstrap"]))
    print(f"building sar_switch and sar_bootstrap from {SIZES.relative_to(ROOT)} in {folder}")
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)], cwd=work, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)

    layouts = {}
    for name, path in paths.items():
        assert path.is_file(), f"magic wrote no {path.name}; see {folder / 'magic.log'}"
        assert f"{name}: Magic DRC (full) found 0 errors" in log
        layout = db.Layout()
        layout.read(str(path))
        assert layout.top_cell().name == name
        layouts[name] = layout
    return layouts


def shapes(layout, key):
    index = layout.find_layer(*key)
    return db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index))


def labels(layout):
    index = layout.find_layer(*MET2_TEXT)
    assert index is not None, "no met2 labels"
    return {text.string: text for text in db.Texts(layout.top_cell().begin_shapes_rec(index)).each()}


def tracks(layout, name):
    """Outline of each port's met2 track, in um."""
    met2 = shapes(layout, MET2).merged()
    result = {}
    for port, text in labels(layout).items():
        if port not in PORTS[name]:
            continue
        under = met2.interacting(db.Region(db.Box(text.bbox()).enlarged(1, 1)))
        assert not under.is_empty(), f"{name}: label {port} is not on met2"
        result[port] = under.bbox().to_dtype(layout.dbu)
    return result


@pytest.mark.parametrize("name", PORTS)
def test_every_port_is_labelled_on_met2(cells, name):
    found = tracks(cells[name], name)
    for port, box in found.items():
        print(f"  {name} {port}: met2 track y {box.center().y:.3f} um, x {box.left:.3f} to {box.right:.3f}")
    assert sorted(found) == sorted(PORTS[name])


@pytest.mark.parametrize("name", PORTS)
def test_outline_fits_the_envelope(cells, name):
    outline = cells[name].top_cell().dbbox()
    width, height = ENVELOPES[name]
    print(f"  {name}: {outline.width():.3f} x {outline.height():.3f} um, at most {width} x {height}")
    assert outline.width() <= width and outline.height() <= height


def test_switch_tracks_span_the_cell(cells):
    outline = cells["sar_switch"].top_cell().dbbox()
    for port, box in tracks(cells["sar_switch"], "sar_switch").items():
        assert abs(box.left - outline.left) < 1e-3 and abs(box.right - outline.right) < 1e-3, port


def test_switch_top_track_clears_the_others(cells):
    found = tracks(cells["sar_switch"], "sar_switch")
    top = found["TOP"]
    for port in ("VCM", "G", "VSS"):
        box = found[port]
        gap = max(box.bottom - top.top, top.bottom - box.top)
        print(f"  TOP to {port}: {gap:.3f} um")
        assert gap >= TOP_CLEARANCE


def test_switch_has_nothing_above_met2(cells):
    for key in ABOVE_MET2:
        assert shapes(cells["sar_switch"], key).is_empty(), f"shapes on {key[0]}/{key[1]}"


def test_bootstrap_landing_zones_are_clear(cells):
    layout = cells["sar_bootstrap"]
    outline = layout.top_cell().dbbox()
    blocking = db.Region()
    for key in LANDING_LAYERS:
        blocking += shapes(layout, key)
    for port, box in tracks(layout, "sar_bootstrap").items():
        assert abs(box.left - outline.left) < 1e-3, f"{port} does not reach the left edge"
        assert box.width() >= LANDING, f"{port} is shorter than its landing zone"
        zone = db.DBox(box.left, box.bottom, box.left + LANDING, box.top).to_itype(layout.dbu)
        print(f"  {port}: landing zone x {box.left:.3f} to {box.left + LANDING:.3f}, y {box.bottom:.3f} to {box.top:.3f}")
        assert (blocking & db.Region(zone)).is_empty(), f"met3, capm or met4 over {port}'s landing zone"


def test_bootstrap_ports_share_the_top_channel(cells):
    layout = cells["sar_bootstrap"]
    found = tracks(layout, "sar_bootstrap")
    lowest = min(box.bottom for box in found.values())
    devices = shapes(layout, (65, 20)).bbox().to_dtype(layout.dbu)
    print(f"  port tracks from y {lowest:.3f} um, diffusion up to {devices.top:.3f} um")
    assert lowest > devices.top
    assert max(box.top for box in found.values()) == pytest.approx(layout.top_cell().dbbox().top)
