"""Second computation of the group capacitances"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.array import caps as arraycaps, cdac
from cadris.comparator import gmid
from cadris.study import weights as weightset

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "caps_formula.py"
W4 = ROOT / "tests" / "cases" / "w4_hand.json"
PARAMETERS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
WIRING_FF = 0.43


def unit_fF():
    ca, dw, _ = arraycaps.mim_parameters(gmid.kit_library(gmid.KIT, os.environ.get("PDK_ROOT")))
    return arraycaps.formula_fF(2.0, 2.0, ca, dw)


def run_folder(folder, scale=None, netlist_edit=None, header_text=None, caps_edit=None):
    """A run folder of the 4-bit array: MIM units, 0.43 fF of wiring a unit, and .ac figures equal to their sum
    but for the ports in scale, whose figure is divided by the given factor."""
    data = weightset.load(W4)
    lines = ["* 4-bit array, drawn units", f".subckt cdac {' '.join(cdac.ports(data))}"]
    caps = {}
    count = 0
    for side in cdac.SIDES:
        for role, units in cdac.entities(data, side):
            for _ in range(units):
                lines.append(f"X{count} {role.top} {role.bottom} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
                count += 1
            lines.append(f"Cw{count} {role.bottom} {role.top} {WIRING_FF * units:g}f")
            lines.append(f"Cv{count} {role.bottom} VSS 1.5e-15")
            total = units * (unit_fF() + WIRING_FF)
            caps[role.bottom] = {role.top: total / (scale or {}).get(role.bottom, 1.0), "TOPN" if side == "P" else "TOPP": 0.01}
    lines += ["Rsubstrate untied_substrate 0 1m", ".ends cdac", ""]
    text = "\n".join(lines)
    (folder / "cells.spice").write_text(netlist_edit(text) if netlist_edit else text)
    (folder / "header.spice").write_text(header_text if header_text is not None else
                                         f"* tt\n.param MC_MM_SWITCH=0\n.param corner_factor=1\n.include {PARAMETERS}\n.temp 27\n")
    record = {"caps_fF": caps}
    (folder / "caps.json").write_text(caps_edit(json.dumps(record)) if caps_edit else json.dumps(record))
    return folder


def tool(folder):
    done = subprocess.run([sys.executable, str(TOOL), str(folder), "--weights", str(W4)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def test_sum_meets_ac(tmp_path):
    done = tool(run_folder(tmp_path))

    assert done.returncode == 0
    assert "largest difference +0.000%" in done.stdout and "within +-1%" in done.stdout
    # The formula alone lies 0.43 fF a unit below
    assert f"{WIRING_FF / unit_fF():+.2%} to {WIRING_FF / unit_fF():+.2%} from the formula alone" in done.stdout


@pytest.mark.parametrize("difference, passed", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)],
                         ids=["just inside above", "just past above", "just inside below", "just past below"])
def test_limit_on_both_sides(tmp_path, difference, passed):
    done = tool(run_folder(tmp_path, scale={"BN3": 1 + difference}))

    assert done.returncode == (0 if passed else 1)
    assert f"largest difference {difference:+.3%} (N group 3, BN3)" in done.stdout


@pytest.mark.parametrize("scale, port", [({"BP3": 1.005, "BN4": 0.98}, "BN4"), ({"BP3": 0.98, "BN4": 1.005}, "BP3"),
                                         ({"BPA1": 1.02, "BNT": 0.995}, "BPA1"), ({"BPA1": 0.995, "BNT": 1.02}, "BNT")],
                         ids=["larger below, last", "larger below, first", "larger above, first", "larger above, last"])
def test_worst_in_both_orders(tmp_path, scale, port):
    done = tool(run_folder(tmp_path, scale=scale))

    assert done.returncode == 1
    assert re.search(rf"largest difference \S+ \([PN] \S.*, {port}\)", done.stdout)


def test_factor_of_two_fails(tmp_path):
    done = tool(run_folder(tmp_path, scale={"BPA2": 0.5}))

    assert done.returncode == 1
    assert "largest difference -50.000% (P group 2 half A, BPA2)" in done.stdout


def test_swapped_sides_fail(tmp_path):
    # Group 3's units drawn on the other side's top plate
    done = tool(run_folder(tmp_path, netlist_edit=lambda text: text.replace("TOPP BP3 ", "TOPN BP3 ")))

    assert done.returncode == 1
    assert "BP3)" in done.stdout.splitlines()[-1]


@pytest.mark.parametrize("change, message", [
    ("no netlist", "cells.spice: no such netlist"),
    ("garbled size", "has no w or no l"),
    ("garbled capacitor", "'0.43ff' is not a number"),
    ("other element", "element M1 is neither"),
    ("no caps", "caps.json: no such capacitance file"),
    ("caps not JSON", "caps.json: not JSON"),
    ("caps without a port", "caps_fF.BN4.TOPN = None"),
    ("mismatch header", "a mismatch sample"),
    ("header without parameters", "names no corner_factor or capacitor parameter file"),
])
def test_bad_input_fails_with_one_line(tmp_path, change, message):
    options = {
        "garbled size": {"netlist_edit": lambda text: text.replace("l=2 w=2", "l=2", 1)},
        "garbled capacitor": {"netlist_edit": lambda text: text.replace(f"{WIRING_FF * 2:g}f", "0.43ff", 1)},
        "other element": {"netlist_edit": lambda text: text.replace(".ends", "M1 TOPP BP3 VSS VSS nfet\n.ends")},
        "caps not JSON": {"caps_edit": lambda text: text[:40]},
        "caps without a port": {"caps_edit": lambda text: text.replace('"BN4"', '"BN44"')},
        "mismatch header": {"header_text": f"* tt\n.param MC_MM_SWITCH=1\n.param corner_factor=1\n.include {PARAMETERS}\n"},
        "header without parameters": {"header_text": "* tt\n.temp 27\n"},
    }.get(change, {})
    folder = run_folder(tmp_path, **options)
    if change == "no netlist":
        (folder / "cells.spice").unlink()
    if change == "no caps":
        (folder / "caps.json").unlink()

    done = tool(folder)

    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and message in done.stderr
    assert done.stdout == ""
