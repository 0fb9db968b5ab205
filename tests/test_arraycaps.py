"""Capacitances of the extracted array"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.array import caps as arraycaps
from cadris.comparator import gmid
from cadris.study import weights as weightset
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "arraycaps_small.spice"
PORTS = ["TOPP", "TOPN", "B1", "VSS"]


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def library():
    return gmid.kit_library(gmid.KIT, os.environ.get("PDK_ROOT"))


def current(femtofarads):
    return f"{2 * math.pi * arraycaps.FREQUENCY_HZ * femtofarads * 1e-15:.6E}"


def log_text(lines):
    return "\n".join(["Circuit: * capacitances of small", "No. of Data Rows : 1", *lines,
                      "Reset re-loads circuit * capacitances of small", ""])


GOOD_LOG = [f"caps v_topp {current(1250)} {current(0)}", f"caps v_topn {current(0)} {current(40)}",
            f"caps v_b1 {current(1000)} {current(40)}", f"caps v_vss {current(250)} {current(0)}"]


# Log

def test_log_is_parsed():
    found = arraycaps.parse(log_text(GOOD_LOG), PORTS, "made-up log")
    print(f"parsed: {found}")

    assert found["TOPP"] == pytest.approx({"TOPP": 1250, "TOPN": 0}, rel=1e-5)
    assert found["B1"] == pytest.approx({"TOPP": 1000, "TOPN": 40}, rel=1e-5)
    assert found["VSS"] == pytest.approx({"TOPP": 250, "TOPN": 0}, rel=1e-5)


@pytest.mark.parametrize("lines, message", [
    (GOOD_LOG[:3], "no caps line for VSS"),
    (GOOD_LOG + GOOD_LOG[2:3], "two caps lines for B1"),
    (GOOD_LOG[:3] + ["caps v_vss 1.0E-06 1.0E-6x"], "not numbers"),
    (GOOD_LOG[:3] + ["caps v_vss nan 0"], "not finite"),
    (GOOD_LOG + ["caps v_b2 0 0"], "v_b2, which is not a port's source"),
    ([], "no caps line for TOPP"),
], ids=["missing port", "twice", "garbled number", "nan", "unknown source", "empty"])
def test_bad_log_fails(lines, message):
    with pytest.raises(InputError) as error:
        arraycaps.parse(log_text(lines), PORTS, "made-up log")
    print(f"bad log: {error.value}")
    assert message in str(error.value) and "\n" not in str(error.value)


# Formula comparison

def rows(*owns, formula=100.0):
    return [{"port": f"B{index}", "own_fF": own, "formula_fF": formula} for index, own in enumerate(owns)]


@pytest.mark.parametrize("own, passed", [(101.99, True), (102.01, False), (98.01, True), (97.99, False)],
                         ids=["just inside above", "just past above", "just inside below", "just past below"])
def test_limit_on_both_sides(own, passed):
    worst, found = arraycaps.compare(rows(100.0, own))
    print(f"own {own} fF against 100 fF: difference {worst['difference']:+.4%}, passed {found}")

    assert found is passed
    assert worst["port"] == "B1"


@pytest.mark.parametrize("owns, port", [((101.0, 97.0), "B1"), ((97.0, 101.0), "B0"),
                                        ((103.0, 99.0), "B0"), ((99.0, 103.0), "B1")],
                         ids=["larger below, last", "larger below, first", "larger above, first", "larger above, last"])
def test_worst_in_both_orders(owns, port):
    worst, passed = arraycaps.compare(rows(*owns))
    print(f"owns {owns}: worst {worst['port']} at {worst['difference']:+.2%}")

    assert worst["port"] == port
    assert not passed


# Netlist

@pytest.mark.parametrize("text, message", [
    (None, "no such netlist"),
    ("* nothing\nC1 a b 1p\n", "0 .subckt lines"),
    (".subckt one A B\n.ends\n.subckt two A B\n.ends\n", "2 .subckt lines"),
    (".subckt one TOPP TOPN VSS\nC1 TOPP VSS 1p\n", "no .ends"),
    (".subckt one\n.ends\n", "has no ports"),
], ids=["missing", "no subckt", "two subckts", "no ends", "no ports"])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError) as error:
        arraycaps.read_subckt(path)
    print(f"bad netlist: {error.value}")
    assert str(path) in str(error.value) and message in str(error.value)


def test_continued_ports_are_read(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(".subckt wide TOPP TOPN\n+ B1 VSS\nC1 TOPP B1 1p\n.ends\n")
    print(f"ports: {arraycaps.read_subckt(path)}")
    assert arraycaps.read_subckt(path) == ("wide", PORTS)


def test_mim_parameters_of_the_kit():
    ca, dw, path = arraycaps.mim_parameters(library())
    print(f"sw_cap_mim_ca {ca:g} F/um2, sw_cap_mim_dw {dw:g} um, from {path}")

    assert ca == pytest.approx(weightset.MIM_CA_F_PER_UM2) and dw == pytest.approx(weightset.MIM_DW_UM)


def test_missing_mim_parameter_fails(tmp_path):
    (tmp_path / "lib.spice").write_text(".lib tt\n.param corner_factor=1\n.include caps.spice\n.endl tt\n")
    (tmp_path / "caps.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    (tmp_path / "parameters_cap_nom.spice").write_text("")

    with pytest.raises(InputError) as error:
        arraycaps.mim_parameters(tmp_path / "lib.spice")
    print(f"no parameter file: {error.value}")
    assert "names no corner_factor or capacitor parameter file" in str(error.value)

    (tmp_path / "lib.spice").write_text(".lib tt\n.param corner_factor=1\n.include parameters_cap_nom.spice\n.endl tt\n")
    (tmp_path / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(InputError) as error:
        arraycaps.mim_parameters(tmp_path / "lib.spice")
    print(f"no dw: {error.value}")
    assert "sw_cap_mim_dw" in str(error.value)


# ngspice

def bare_library(folder):
    """A .lib section without models, because the small netlist needs none and the kit's takes seconds to load."""
    path = folder / "bare.lib.spice"
    path.write_text(f"* No models\n.lib {arraycaps.CORNER}\n.endl {arraycaps.CORNER}\n")
    return path


def test_small_netlist_is_recovered(tmp_path):
    name, ports, found = arraycaps.measure(SMALL, tmp_path / "run", bare_library(tmp_path))
    print(f"{name} {ports}: {found}")

    assert ports == PORTS
    expected = {"TOPP": {"TOPP": 1250, "TOPN": 0}, "TOPN": {"TOPP": 0, "TOPN": 40},
                "B1": {"TOPP": 1000, "TOPN": 40}, "VSS": {"TOPP": 250, "TOPN": 0}}
    for port, tops in expected.items():
        for top, value in tops.items():
            assert found[port][top] == pytest.approx(value, rel=1e-3, abs=1e-3), (port, top)


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace("C2 TOPP VSS 250f", "C2 TOPP VSS 250f 3 4 5 !"))

    with pytest.raises(InputError) as error:
        arraycaps.measure(path, tmp_path / "run", bare_library(tmp_path))
    print(f"garbled netlist: {error.value}")
    assert "ngspice failed" in str(error.value)


# Command

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("w5")
    weights = folder / "w5.json"
    weightset.save(weightset.weight_set(5, 1), weights)
    spice = folder / "cdac.spice"
    done = cadris("compile", "cdac", weights, "--spice", spice, "--gds", folder / "cdac.gds")
    print(f"compile 5-bit: exit {done.returncode}")
    assert done.returncode == 0, done.stderr
    return weights, spice


def test_drawn_netlist_meets_the_formula(tmp_path, compiled):
    weights, spice = compiled
    output = tmp_path / "caps.json"

    done = cadris("caps", "cdac", "--netlist", spice, "--weights", weights, "-o", output, "--work", tmp_path / "run")
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    result = json.loads(output.read_text())
    assert result["check"]["passed"] and abs(result["check"]["difference"]) < 1e-4
    data = weightset.load(weights)
    for top in ("TOPP", "TOPN"):
        assert result["tops"][top]["own_bottom_fF"] == pytest.approx(data["total_units"] * result["unit_fF"], rel=1e-4)
        assert result["tops"][top]["parasitic_fF"] == pytest.approx(0, abs=0.01)
    for port in result["ports"].values():
        assert port["weight_fF"] == pytest.approx(port["own_fF"] - port["opposite_fF"])
    assert "within +-2%" in done.stdout


def test_group_off_the_formula_fails(tmp_path, compiled):
    weights, spice = compiled
    changed = tmp_path / "cdac.spice"
    changed.write_text(re.sub(r"(?m)^(XBP3_\d+ .*) w=2 ", r"\1 w=2.1 ", spice.read_text()))
    output = tmp_path / "caps.json"

    done = cadris("caps", "cdac", "--netlist", changed, "--weights", weights, "-o", output, "--work", tmp_path / "run")
    print(done.stdout)

    assert done.returncode == 1
    result = json.loads(output.read_text())
    assert result["check"]["worst"] == "BP3" and not result["check"]["passed"]
    assert result["check"]["difference"] == pytest.approx(2.25 / 2.15 - 1, rel=1e-3)


@pytest.mark.parametrize("fault, message", [("missing", "no such netlist"), ("wrong ports", "no port BPA1")])
def test_bad_command_input_fails_with_one_line(tmp_path, compiled, fault, message):
    weights, spice = compiled
    netlist = tmp_path / "cdac.spice"
    if fault == "wrong ports":
        netlist.write_text(SMALL.read_text())
    output = tmp_path / "caps.json"

    done = cadris("caps", "cdac", "--netlist", netlist, "--weights", weights, "-o", output, "--work", tmp_path / "run")
    print(f"caps with {fault}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr
    assert not output.exists()
