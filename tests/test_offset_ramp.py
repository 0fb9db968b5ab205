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
    found = offset_ramp.flip(cycles)
    print(f"offset_ramp test: flip at {found} mV")
    assert found == pytest.approx(-0.25)


@pytest.mark.parametrize("signs", [[-1, -1, -1], [1, 1, 1], [-1, 1, -1, 1], [1, -1, -1]],
                         ids=["never rises", "starts positive", "two rises", "falls"])
def test_flip_needs_exactly_one_rise(signs):
    cycles = [(float(index), sign) for index, sign in enumerate(signs)]
    with pytest.raises(offset_ramp.CheckError) as error:
        offset_ramp.flip(cycles)
    print(f"offset_ramp test: signs {signs}: {error.value}")


def test_cycles_read_from_the_log():
    text = log([(-1.0, 0.0, 1.8), (1.0, 1.8, 0.0)])
    print(f"offset_ramp test: read {offset_ramp.read_cycles(text, 2)}")
    assert offset_ramp.read_cycles(text, 2) == [(pytest.approx(-1.0), -1), (pytest.approx(1.0), 1)]


@pytest.mark.parametrize("cycles", [[(0.0, 1.8, 1.8)], [(0.0, 0.0, 0.0)], [(0.0, 0.9, 0.9)]],
                         ids=["both high", "both low", "both at mid-supply"])
def test_cycle_without_a_decision_fails(cycles):
    with pytest.raises(offset_ramp.CheckError) as error:
        offset_ramp.read_cycles(log(cycles), 1)
    print(f"offset_ramp test: {cycles}: {error.value}")


def test_missing_or_garbled_value_fails():
    with pytest.raises(offset_ramp.CheckError) as error:
        offset_ramp.read_cycles(log([(0.0, 1.8, 0.0)]), 2)
    print(f"offset_ramp test: missing cycle: {error.value}")
    with pytest.raises(offset_ramp.CheckError) as error:
        offset_ramp.read_cycles("vin0 = 1e-3\nvp0 = nonsense\nvn0 = 0\n", 1)
    print(f"offset_ramp test: garbled value: {error.value}")


# Sign-off run's sample

RUN_DECK = """* run at tt, 1.8 V, 27 C
.include /models/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
.param cm_low = 0.500
"""


def sample(folder, deck=RUN_DECK, log="vos_mv = 1.3437500000e+00\ncm_shift_mv = 6.25e-02\n", cells=True):
    """A run folder laid out as the sign-off run leaves one sample of the offset bench."""
    folder.mkdir(parents=True, exist_ok=True)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if log is not None:
        (folder / "run.log").write_text(log)
    if cells:
        (folder / "cells.spice").write_text(".subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS\n.ends\n")
    return folder


def test_sample_header_and_figure_are_read(tmp_path):
    header, cells, vos = offset_ramp.signoff_sample(sample(tmp_path / "tt_sample_1"))
    print(f"offset_ramp test: header {header}, vos {vos} mV")

    assert header == [".include /models/corners/tt.spice", ".option seed=1", ".temp 27", ".param vdd=1.8"]
    assert cells.name == "cells.spice"
    assert vos == pytest.approx(1.34375)


SAMPLE_FAULTS = {
    "no run log": ({"log": None}, "run.log"),
    "no deck": ({"deck": None}, "run.sp"),
    "no cells": ({"cells": False}, "cells.spice"),
    "no vos_mv": ({"log": "cm_shift_mv = 0.1\n"}, "0 vos_mv lines"),
    "two vos_mv": ({"log": "vos_mv = 1.0\nvos_mv = 2.0\n"}, "2 vos_mv lines"),
    "garbled vos_mv": ({"log": "vos_mv = 1.3x4\n"}, "not a number"),
    "no cells include": ({"deck": RUN_DECK.replace(".include cells.spice\n", "")}, "ends the header"),
    "no seed": ({"deck": RUN_DECK.replace(".option seed=1\n", "")}, "no seed"),
}


@pytest.mark.parametrize("fault", SAMPLE_FAULTS)
def test_bad_sample_fails(tmp_path, fault):
    change, message = SAMPLE_FAULTS[fault]
    folder = sample(tmp_path / "tt_sample_1", **change)

    with pytest.raises(offset_ramp.CheckError) as error:
        offset_ramp.signoff_sample(folder)
    print(f"offset_ramp test: {fault}: {error.value}")

    assert message in str(error.value)


def test_missing_sample_fails(tmp_path, capsys):
    assert offset_ramp.main(["--sample", str(tmp_path / "tt_sample_1"), "--out", str(tmp_path / "run")]) == 2
    error = capsys.readouterr().err
    print(f"offset_ramp test: {error.strip()}")
    assert "tt_sample_1" in error
