"""Linearity bench on hand-written arrays"""

import json
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from cadris.study import convert, linearity, weights as weightset
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
W4 = CASES / "w4_hand.json"
ARRAY = CASES / "linearity_w4.spice"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
WORST = re.compile(r"largest \|DNL\| (\S+) LSB at code (\d+), largest \|INL\| (\S+) LSB at code (\d+)")
UNIT_FF = 10.0


def header(folder, vdd="1.8"):
    """The run's header without models, because the hand-written arrays hold plain capacitors."""
    path = folder / "header.spice"
    path.write_text("* No models\n.option seed=1\n.temp 27\n" + (f".param vdd={vdd}\n" if vdd else ""))
    return path


def array(folder, values=None, extra=(), drop=()):
    """The 4-bit array with some capacitors set to other values (fF), some added and some ports left out."""
    text = ARRAY.read_text()
    for element, femtofarads in (values or {}).items():
        text, count = re.subn(rf"(?m)^({element} \S+ \S+) \S+$", rf"\g<1> {femtofarads}f", text)
        assert count == 1, element
    for port in drop:
        text = re.sub(rf"(?m)^C{port} .*\n", "", text.replace(f" {port} ", " ", 1))
    text = text.replace(".ends", "".join(f"{line}\n" for line in extra) + ".ends")
    path = folder / "cdac.spice"
    path.write_text(text)
    return path


def bench(folder, netlist, head=None, weights=W4):
    work = folder / "run"
    command = [sys.executable, "-m", "cadris.cli", "linearity", "--netlist", str(netlist),
               "--header", str(head or header(folder)), "--work", str(work), "--weights", str(weights)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    print(done.stdout + done.stderr)
    return done, figures, work / linearity.CAPS_FILE


def worst_codes(done):
    match = WORST.search(done.stdout)
    assert match, "no line with the worst codes"
    return float(match[1]), int(match[2]), float(match[3]), int(match[4])


# Ideal array

def test_ideal_array_is_linear(tmp_path):
    done, figures, record = bench(tmp_path, array(tmp_path))

    assert done.returncode == 0, done.stderr
    assert figures["dnl_lsb"] < 1e-4 and figures["inl_lsb"] < 1e-4
    found = json.loads(record.read_text())
    assert found["missing"] == [] and found["vref"] == 1.8
    assert found["caps_fF"]["BPA1"]["TOPP"] == pytest.approx(20, rel=1e-4)


def test_header_supply_is_vref(tmp_path):
    done, figures, record = bench(tmp_path, array(tmp_path), head=header(tmp_path, "1.62"))

    assert done.returncode == 0, done.stderr
    assert json.loads(record.read_text())["vref"] == 1.62
    assert f"window +-{1.62 * 16 / 18:.4f} V" in done.stdout


def test_weight_is_own_minus_opposite(tmp_path):
    # Group 3 on P couples 2 fF to TOPN; own minus opposite leaves one unit, and both sides gain 2 fF of parasitic
    netlist = array(tmp_path, {"CBP3": 12}, extra=["CX TOPN BP3 2f"])
    data = weightset.load(W4)
    _, matrix, built, found = linearity.measure(netlist, header(tmp_path), tmp_path / "run", W4)
    print(f"P groups {built.p}, parasitic P {built.parasitic_p:.4f} N {built.parasitic_n:.4f} fF, DNL {found.dnl_max:.2e}")

    assert built.p[2] == pytest.approx(UNIT_FF, rel=1e-4)
    assert built.parasitic_p == pytest.approx(2, abs=1e-3) and built.parasitic_n == pytest.approx(2, abs=1e-3)
    assert found.dnl_max < 1e-4
    assert len(built.p) == len(data["groups"])


def test_parasitic_is_what_the_ports_leave(tmp_path):
    netlist = array(tmp_path, extra=["CPAR TOPP VSS 30f"])
    _, _, built, _ = linearity.measure(netlist, header(tmp_path), tmp_path / "run", W4)
    print(f"parasitic P {built.parasitic_p:.4f} fF, N {built.parasitic_n:.4f} fF")

    assert built.parasitic_p == pytest.approx(30, abs=1e-3)
    assert built.parasitic_n == pytest.approx(0, abs=1e-3)


# One unit short: the hand-worked case of tests/cases/linearity_w4_short.md

HAND_TRANSITIONS = [-6.875, -5.875, -4.75, -3.75, -2.625, -1.625, -0.5, -0.5, 0.5, 1.5, 2.625, 3.625, 4.75, 5.75, 6.875]


def test_hand_worked_unit_short(tmp_path):
    netlist = array(tmp_path, {"CBPA1": 10})
    data, _, built, found = linearity.measure(netlist, header(tmp_path), tmp_path / "run", W4)
    lsb = built.vref / data["total_lsb"]
    print(f"transitions (LSB): {np.round(found.edges / lsb, 4).tolist()}")

    # Transitions, endpoint LSB, DNL and INL as worked by hand
    assert found.edges / lsb == pytest.approx(HAND_TRANSITIONS, abs=1e-4)
    assert found.lsb / lsb == pytest.approx(55 / 56, abs=1e-6)
    widths = np.diff(HAND_TRANSITIONS)
    hand_dnl = [float(Fraction(width).limit_denominator(8) * Fraction(56, 55) - 1) if width else -1.0 for width in widths]
    assert found.dnl == pytest.approx(hand_dnl, abs=1e-4)
    assert found.inl[5] == pytest.approx(27 / 55, abs=1e-4) and found.inl[6] == pytest.approx(-28 / 55, abs=1e-4)
    # ngspice echoes six digits, so the missing code keeps a width of a few millionths of an LSB
    assert found.widths[7] / lsb < 1e-4

    # The bench prints the same
    done, figures, _ = bench(tmp_path, netlist)
    assert done.returncode == 0, done.stderr
    assert figures["dnl_lsb"] == pytest.approx(1, abs=1e-4)
    assert figures["inl_lsb"] == pytest.approx(28 / 55, abs=1e-4)
    assert worst_codes(done) == pytest.approx((-1, 7, -28 / 55, 7), abs=1e-4)


@pytest.mark.parametrize("element, dnl_code, inl, inl_code", [("CBPA1", 7, -28 / 55, 7), ("CBNA1", 8, 28 / 55, 7)],
                         ids=["P side", "N side"])
def test_unit_short_on_each_side(tmp_path, element, dnl_code, inl, inl_code):
    done, figures, _ = bench(tmp_path, array(tmp_path, {element: 10}))

    assert done.returncode == 0, done.stderr
    assert figures["dnl_lsb"] == pytest.approx(1, abs=1e-4)
    assert worst_codes(done) == pytest.approx((-1, dnl_code, inl, inl_code), abs=1e-4)


# Near the limits: group 3 of 1 + d units on both sides gives DNL 13 d / (7 + d) and INL 12 d / (7 + d)

@pytest.mark.parametrize("excess, figure, limit, past", [
    (0.27, "dnl_lsb", 0.5, False), (0.29, "dnl_lsb", 0.5, True),
    (0.62, "inl_lsb", 1.0, False), (0.65, "inl_lsb", 1.0, True),
], ids=["DNL just inside", "DNL just past", "INL just inside", "INL just past"])
def test_figures_near_the_limits(tmp_path, excess, figure, limit, past):
    femtofarads = round(UNIT_FF * (1 + excess), 6)
    done, figures, _ = bench(tmp_path, array(tmp_path, {"CBP3": femtofarads, "CBN3": femtofarads}))
    expected = (13 if figure == "dnl_lsb" else 12) * excess / (7 + excess)
    print(f"group 3 of {1 + excess:g} units: {figure} {figures.get(figure)}, by hand {expected:.5f}, limit {limit}")

    assert done.returncode == 0, done.stderr
    assert figures[figure] == pytest.approx(expected, abs=2e-4)
    assert (figures[figure] > limit) is past


# Worst of several

@pytest.mark.parametrize("values, index", [
    ([0.3, -0.5], 1), ([-0.5, 0.3], 0), ([0.5, -0.3], 0), ([-0.3, 0.5], 1), ([0.2, 0.4, 0.1], 1), ([0.1, -0.4, 0.2], 1),
], ids=["negative last", "negative first", "positive first", "positive last", "middle", "negative middle"])
def test_worst_in_both_orders(values, index):
    found, value = linearity.worst(values)
    print(f"{values}: worst at {found}, {value:+g}")

    assert found == index and value == values[index]


def test_larger_fault_is_reported_in_both_orders(tmp_path):
    # Group 3 a little large and group 4 a lot large, then the other way round
    one, _, _ = bench(tmp_path, array(tmp_path, {"CBP3": 11, "CBN3": 11, "CBP4": 13, "CBN4": 13}))
    two, _, _ = bench(tmp_path, array(tmp_path, {"CBP3": 13, "CBN3": 13, "CBP4": 11, "CBN4": 11}))
    first, second = worst_codes(one), worst_codes(two)
    print(f"group 4 larger: {first}; group 3 larger: {second}")

    assert one.returncode == 0 and two.returncode == 0
    assert abs(second[0]) > abs(first[0]) > 0.05
    assert first[1] != second[1]


# Bad input

def assert_refused(done, record, message):
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and message in done.stderr
    assert "dnl_lsb" not in done.stdout and not record.exists()


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "none.spice"
    done, _, record = bench(tmp_path, missing)
    assert_refused(done, record, f"{missing}: no such netlist")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(ARRAY.read_text().replace("CBP3 TOPP BP3 10f", "CBP3 TOPP BP3 10f 3 4 !"))
    done, _, record = bench(tmp_path, path)
    assert_refused(done, record, "ngspice failed")


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* flat\nC1 TOPP BP3 10f\n")
    done, _, record = bench(tmp_path, path)
    assert_refused(done, record, f"{path}: 0 .subckt lines")


def test_netlist_without_a_group_port_fails(tmp_path):
    done, _, record = bench(tmp_path, array(tmp_path, drop=["BP3"]))
    assert_refused(done, record, "no port BP3, which")


def test_netlist_with_a_foreign_port_fails(tmp_path):
    path = tmp_path / "extra.spice"
    path.write_text(ARRAY.read_text().replace(" VSS\n", " VSS BP5\n", 1))
    done, _, record = bench(tmp_path, path)
    assert_refused(done, record, "port BP5 is not one of")


@pytest.mark.parametrize("top, elements", [("TOPP", ["CBPA1", "CBPB1", "CBPA2", "CBPB2", "CBP3", "CBP4", "CBPT"]),
                                           ("TOPN", ["CBNA1", "CBNB1", "CBNA2", "CBNB2", "CBN3", "CBN4", "CBNT"])])
def test_side_without_capacitance_fails(tmp_path, top, elements):
    # Every unit of one side moved to VSS, so its top plate sees nothing
    path = tmp_path / "empty.spice"
    text = ARRAY.read_text()
    for element in elements:
        text = re.sub(rf"(?m)^{element} {top} ", f"{element} VSS ", text)
    path.write_text(text)
    done, _, record = bench(tmp_path, path)
    assert_refused(done, record, f"{top} has no capacitance")


def test_missing_header_fails(tmp_path):
    done, _, record = bench(tmp_path, array(tmp_path), head=tmp_path / "none.spice")
    assert_refused(done, record, "none.spice: no such header")


def test_header_without_supply_fails(tmp_path):
    done, _, record = bench(tmp_path, array(tmp_path), head=header(tmp_path, vdd=""))
    assert_refused(done, record, "no .param vdd line")


def test_garbled_weights_fail(tmp_path):
    weights = tmp_path / "w4.json"
    weights.write_text(W4.read_text()[:200])
    done, _, record = bench(tmp_path, array(tmp_path), weights=weights)
    assert_refused(done, record, f"{weights}: not JSON")


def test_capacitances_without_a_port_fail():
    data = weightset.load(W4)
    matrix = {port: {"TOPP": 10.0, "TOPN": 0.0} for port in ["TOPP", "TOPN", "BPA1", "BPB1", "BPA2", "BPB2", "BP3", "BP4", "BPT"]}
    with pytest.raises(InputError) as error:
        linearity.array_from_caps(data, matrix, "made-up matrix")
    print(f"no N side: {error.value}")
    assert "made-up matrix: no capacitance of BNA1" in str(error.value)


# SNDR

def test_sndr_of_an_ideal_array():
    data = weightset.weight_set(10, 2)
    quiet = linearity.sndr(convert.ideal(data), noise=0.0)
    noisy = linearity.sndr(convert.ideal(data))
    again = linearity.sndr(convert.ideal(data))
    print(f"ideal 10-bit: {quiet:.3f} dB without noise, {noisy:.3f} dB with 0.6 mV rms")

    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB back-off
    assert quiet == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.1)
    assert noisy == again
    # Noise of 0.6 mV against a quantisation noise of 1.8 V / 546 / sqrt(12)
    quantisation = 1.8 / 546 / 12 ** 0.5
    expected = quiet - 10 * np.log10(1 + (0.6e-3 / quantisation) ** 2)
    assert noisy == pytest.approx(expected, abs=0.25)
