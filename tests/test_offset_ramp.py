"""Ramp cross-check of the offset bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import offset_ramp  # noqa: E402


def log(cycles):
    """ngspice lines for the given (input mV, OUTP V, OUTN V) per cycle."""
    lines = []
    for index, (vin, vp, vn) in enumerate(cycles):
        lines += [f"vin{index}              =  {vin * 1e-3:e}", f"vp{index}               =  {vp:e}", f"vn{index}               =  {vn:e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bisection, ramp", [(1.0, 1.1), (1.1, 1.0), (-0.5, -0.4), (0.0, 0.0)])
def test_agreement_at_the_tolerance(bisection, ramp):
    print(f"offset_ramp test: {bisection} against {ramp} mV")
    assert offset_ramp.compare(bisection, ramp)


@pytest.mark.parametrize("bisection, ramp", [(1.0, 1.1001), (1.1001, 1.0), (-0.5, -0.3999)])
def test_just_past_the_tolerance_fails(bisection, ramp):
    print(f"offset_ramp test: {bisection} against {ramp} mV")
    assert not offset_ramp.compare(bisection, ramp)


def test_flip_between_last_negative_and_first_positive():
    cycles = [(-1.0, -1), (-0.5, -1), (0.0, 1), (0.5, 1)]
    assert offset_ramp.flip(cycles) == pytest.approx(-0.25)


@pytest.mark.parametrize("signs", [[-1, -1, -1], [1, 1, 1], [-1, 1, -1, 1], [1, -1, -1]],
                         ids=["never rises", "starts positive", "two rises", "falls"])
def test_flip_needs_exactly_one_rise(signs):
    cycles = [(float(index), sign) for index, sign in enumerate(signs)]
    with pytest.raises(offset_ramp.CheckError):
        offset_ramp.flip(cycles)


def test_cycles_read_from_the_log():
    text = log([(-1.0, 0.0, 1.8), (1.0, 1.8, 0.0)])
    assert offset_ramp.read_cycles(text, 2) == [(pytest.approx(-1.0), -1), (pytest.approx(1.0), 1)]


@pytest.mark.parametrize("cycles", [[(0.0, 1.8, 1.8)], [(0.0, 0.0, 0.0)], [(0.0, 0.9, 0.9)]],
                         ids=["both high", "both low", "both at mid-supply"])
def test_cycle_without_a_decision_fails(cycles):
    with pytest.raises(offset_ramp.CheckError):
        offset_ramp.read_cycles(log(cycles), 1)


def test_missing_or_garbled_value_fails():
    with pytest.raises(offset_ramp.CheckError):
        offset_ramp.read_cycles(log([(0.0, 1.8, 0.0)]), 2)
    with pytest.raises(offset_ramp.CheckError):
        offset_ramp.read_cycles("vin0 = 1e-3\nvp0 = nonsense\nvn0 = 0\n", 1)


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(offset_ramp.CheckError):
        offset_ramp.header(1)


def test_missing_netlist_fails(tmp_path, capsys):
    assert offset_ramp.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 2
    assert "none.spice" in capsys.readouterr().err

