"""Latch time constant of the extracted comparator against the sizing tool"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import latch_tau  # noqa: E402
from cadris.files import InputError  # noqa: E402


def ends(low, high):
    return {"cm_low": {"tau_ns": low}, "cm_high": {"tau_ns": high}}


@pytest.mark.parametrize("measured, within", [
    (ends(1.29, 1.0), True),
    (ends(1.31, 1.0), False),
    (ends(1.0, 0.69), False),
    (ends(1.0, 0.71), True),
], ids=["low end just inside", "low end just past", "high end just past", "high end just inside"])
def test_limit_on_either_end(measured, within):
    rows, verdict = latch_tau.compare(measured, ends(1.0, 1.0))
    print(f"latch_tau: {rows} -> {verdict}")

    assert verdict is within


def test_worse_end_decides_in_both_orders():
    _, first = latch_tau.compare(ends(1.5, 1.0), ends(1.0, 1.0))
    _, second = latch_tau.compare(ends(1.0, 1.5), ends(1.0, 1.0))

    assert not first and not second


@pytest.mark.parametrize("measured, predicted", [
    (ends(None, 1.0), ends(1.0, 1.0)),
    (ends(1.0, 1.0), {"cm_low": {"tau_ns": 1.0}}),
    (ends(1.0, 1.0), ends(1.0, "1.0")),
    (ends(1.0, 1.0), ends(0.0, 1.0)),
], ids=["undecided", "end missing", "garbled", "zero"])
def test_missing_figure_fails(measured, predicted):
    with pytest.raises(InputError):
        latch_tau.compare(measured, predicted)


def test_window_ends_read(tmp_path):
    path = tmp_path / "cm_window.spice"
    path.write_text("* window\n.param cm_low = 0.4992\n.param cm_high = 0.6261\n")

    assert latch_tau.window_ends(path) == {"cm_low": 0.4992, "cm_high": 0.6261}


@pytest.mark.parametrize("text, key", [
    (None, "no such common-mode window"),
    (".param cm_low = 0.4992\n", "0 lines for .param cm_high"),
    (".param cm_low = 0.4992\n.param cm_high = high\n", "is not a number"),
], ids=["missing", "end missing", "garbled"])
def test_bad_window_fails(tmp_path, text, key):
    path = tmp_path / "cm_window.spice"
    if text is not None:
        path.write_text(text)

    with pytest.raises(InputError, match=key):
        latch_tau.window_ends(path)


def test_netlist_without_comparator_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text(".subckt cdac TOPP TOPN VSS\n.ends\n")

    with pytest.raises(InputError, match="no .subckt comparator"):
        latch_tau.subcircuit(path)


def test_command_fails_with_one_line_on_a_missing_netlist(tmp_path, capsys):
    status = latch_tau.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path / "run")])

    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2 and len(error) == 1 and "no such extracted netlist" in error[0]
    assert not (tmp_path / "run").exists()
