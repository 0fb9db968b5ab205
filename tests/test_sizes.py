"""Sizes file and the schematic command"""

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.comparator.schematic import TOPOLOGY, load_sizes
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "comparator.sizes.json"
NETLIST = ROOT / "cells" / "comparator.spice"


@pytest.fixture
def sizes():
    return copy.deepcopy(json.loads(SIZES.read_text()))


def write(folder, data, name="comparator.sizes.json"):
    path = folder / name
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(data if isinstance(data, str) else json.dumps(data, indent=2))
    return path


def schematic_command(sizes_path, out):
    command = [sys.executable, "-m", "cadris.cli", "schematic", "comparator", "--sizes", str(sizes_path), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


# Committed sizes

def test_committed_sizes_load():
    loaded = load_sizes(SIZES)
    print(f"committed sizes: {len(loaded)} devices, Min1 {loaded['Min1']}")

    assert len(loaded) == 16
    assert set(loaded) == set(TOPOLOGY)


# Limits, at and just past each

@pytest.mark.parametrize("device, w, l, nf", [
    ("Mtail", 2.5, 0.15, 1),
    ("Mtail", 0.42, 1.0, 1),
    ("Min1", 1.26, 0.5, 3),
    ("Min1", 1.68, 0.5, 4),
])
def test_size_at_limit_passes(tmp_path, sizes, device, w, l, nf):
    sizes["devices"][device] = {"w": w, "l": l, "nf": nf}

    loaded = load_sizes(write(tmp_path, sizes))
    print(f"{device} at w {w}, l {l}, nf {nf}: accepted")

    assert loaded[device] == (w, l, nf)


@pytest.mark.parametrize("device, key, value", [
    ("Mtail", "l", 0.149),
    ("Mtail", "w", 0.419),
    ("Min1", "w", 1.676),
    ("Mtail", "nf", 0),
    ("Mtail", "nf", 1.5),
    ("Mtail", "nf", True),
    ("Mtail", "w", "6"),
])
def test_size_past_limit_fails(tmp_path, sizes, device, key, value):
    sizes["devices"][device][key] = value
    path = write(tmp_path, sizes)

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"{device}.{key} = {value!r}: {error.value}")

    assert str(path) in str(error.value)
    assert f"devices.{device}" in str(error.value)


def test_unit_other_than_um_fails(tmp_path, sizes):
    sizes["unit"] = "nm"
    path = write(tmp_path, sizes)

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)
    assert "unit" in str(error.value)


# Files and keys at fault

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.sizes.json"

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, '{"unit": "um", "devices": {"Mtail": {"w": 2.5,, }')

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)
    assert "line 1" in str(error.value)


def test_garbled_bytes_fail(tmp_path):
    path = write(tmp_path, b'\xff\xfe{"unit": \x80\x81')

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)


def test_devices_missing_fails(tmp_path, sizes):
    del sizes["devices"]
    path = write(tmp_path, sizes)

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)
    assert "devices" in str(error.value)


def test_instance_missing_fails(tmp_path, sizes):
    del sizes["devices"]["Mpre2"]
    path = write(tmp_path, sizes)

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)
    assert "devices.Mpre2" in str(error.value)


def test_unknown_instance_fails(tmp_path, sizes):
    sizes["devices"]["Mextra"] = {"w": 1.0, "l": 0.15, "nf": 1}
    path = write(tmp_path, sizes)

    with pytest.raises(InputError) as error:
        load_sizes(path)
    print(f"refused: {error.value}")

    assert str(path) in str(error.value)
    assert "devices.Mextra" in str(error.value)


# Schematic command

@pytest.mark.parametrize("fault", ["l below minimum", "instance missing", "garbled text", "garbled bytes"])
def test_schematic_rejects_bad_sizes(tmp_path, sizes, fault):
    if fault == "l below minimum":
        sizes["devices"]["Mltail"]["l"] = 0.1
    elif fault == "instance missing":
        del sizes["devices"]["Minvn2"]
    elif fault == "garbled text":
        sizes = "{ not json"
    else:
        sizes = b"\xff\xfe{ not json \x80"
    path = write(tmp_path, sizes)
    out = tmp_path / "out"
    out.mkdir()

    done = schematic_command(path, out)
    print(f"schematic with {fault}: exit {done.returncode}, stderr {done.stderr.strip()!r}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"cadris schematic: {path}: ")
    assert sorted(item.name for item in out.iterdir()) == []


def test_schematic_rebuilds_committed_netlist(tmp_path):
    out = tmp_path / "out"

    done = schematic_command("cells/comparator.sizes.json", out)
    print(done.stdout.strip())

    assert done.returncode == 0, done.stderr
    assert sorted(item.name for item in out.iterdir()) == ["comparator.sch", "comparator.spice"]
    assert (out / "comparator.spice").read_bytes() == NETLIST.read_bytes()
