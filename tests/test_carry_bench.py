"""Carry bench: the search against stub conversions, the readers, the timing check and the deck"""

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from cadris.array import cdac
from cadris.core import carry, dacsettle
from cadris.core.logic import controls as logic_controls
from cadris.files import InputError
from cadris.study import weights as weightset

from benchlib import stub_latched

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STUB_CORE = CASES / "stub_sar_core.spice"
NEVER_DONE = CASES / "carry_never_done.v"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VREF = 1.8
PERIOD = 16e-9


@pytest.fixture(scope="module")
def data():
    return weightset.weight_set(10, 2)


@pytest.fixture(scope="module")
def transition(data):
    return carry.transitions(data, VREF, 1)[0]


def lsb(data):
    return VREF / data["total_lsb"]


def staircase(data, moved=None, shift=0.0, fail_at=None, seconds=0.0):
    """A stub conversion: T(c) at c - 512 LSB plus shift, with some edges moved (code: position in LSB)."""
    size = lsb(data)
    edges = {code: code - 512 + shift for code in range(480, 545)}
    edges.update({code: position + shift for code, position in (moved or {}).items()})
    calls = []

    def convert_one(vin):
        calls.append(vin)
        time.sleep(seconds)
        if fail_at is not None and abs(vin / size - fail_at) < 1e-6:
            raise InputError(f"conversion at {fail_at:+g} LSB: DONE never rose, so the conversion gave no code")
        code = 479 + sum(1 for position in edges.values() if position * size <= vin)
        return carry.Conversion(vin, code, [], 0)

    return convert_one, calls


def search(data, transition, convert_one, jobs=1):
    print(f"searching the edges around code {transition.code}")
    converter = carry.Converter(convert_one, jobs, lsb(data))
    try:
        return carry.measure(converter, transition, lsb(data), report=print)
    finally:
        converter.close()


# The transitions of the loop

def test_transition_of_decision_1(data, transition):
    size = lsb(data)
    print(f"decision 1 flips at {transition.flip / size:+.4f} LSB, codes {transition.code - 1} and {transition.code}")
    assert transition.decision == 1
    assert transition.code == 512
    assert [round(edge / size, 6) for edge in transition.loop_edges] == [-1.0, 0.0, 1.0]


def test_long_form_has_seven_transitions(data):
    found = carry.transitions(data, VREF, 3)
    print("transitions: " + ", ".join(f"decision {one.decision} at code {one.code}" for one in found))
    assert [one.decision for one in found].count(1) == 1
    assert [one.decision for one in found].count(2) == 2
    assert [one.decision for one in found].count(3) == 4
    for one in found:
        gaps = np.diff(one.loop_edges) / lsb(data)
        assert np.allclose(gaps, 1.0, atol=1e-6)


# The search against stub conversions

def test_ideal_staircase(data, transition):
    convert_one, calls = staircase(data)
    result = search(data, transition, convert_one)
    print(f"ideal: widths {result.widths}, DNL {result.dnl:.4f}, shift {result.shift:+.4f}, {len(calls)} conversions")
    assert result.found
    assert result.dnl <= carry.RESOLUTION_LSB
    assert abs(result.shift) <= carry.RESOLUTION_LSB / 2
    assert not any(edge.widened for edge in result.edges)
    # Two bracket ends and five halvings an edge, with the ends that neighbours share run once
    assert len(calls) == len(set(calls)) <= 21


def test_missing_code(data, transition):
    convert_one, _ = staircase(data, moved={511: 0.0})
    result = search(data, transition, convert_one)
    print(f"missing code 511: widths {result.widths}, DNL {result.dnl:.4f}")
    assert result.found
    assert result.widths[0] == pytest.approx(0.0, abs=carry.RESOLUTION_LSB)
    assert result.dnl == pytest.approx(1.0, abs=carry.RESOLUTION_LSB)
    assert result.edges[0].widened


def test_code_07_lsb_wide(data, transition):
    convert_one, _ = staircase(data, moved={513: 0.7})
    result = search(data, transition, convert_one)
    print(f"code 512 0.7 LSB wide: widths {result.widths}, DNL {result.dnl:.4f}")
    assert result.widths[1] == pytest.approx(0.7, abs=carry.RESOLUTION_LSB)
    assert result.dnl == pytest.approx(0.3, abs=carry.RESOLUTION_LSB)


def test_missing_code_under_common_offset(data, transition):
    convert_one, _ = staircase(data, moved={511: 0.0}, shift=0.6)
    result = search(data, transition, convert_one)
    print(f"missing code under +0.6 LSB: widths {result.widths}, DNL {result.dnl:.4f}, shift {result.shift:+.4f}")
    assert result.found
    assert result.dnl == pytest.approx(1.0, abs=carry.RESOLUTION_LSB)
    assert result.shift == pytest.approx((1.6 + 0.6 + 0.6) / 3, abs=carry.RESOLUTION_LSB)
    assert [edge.widened for edge in result.edges] == [True, True, True]


@pytest.mark.parametrize("below, above", [(0.7, 1.2), (1.2, 0.7)])
def test_larger_error_of_either_code(data, transition, below, above):
    convert_one, _ = staircase(data, moved={512: below - 1, 513: below - 1 + above})
    result = search(data, transition, convert_one)
    print(f"widths {below} and {above}: measured {result.widths}, DNL {result.dnl:.4f}")
    assert result.dnl == pytest.approx(0.3, abs=carry.RESOLUTION_LSB)


@pytest.mark.parametrize("shift, found", [(2.9, True), (3.1, False), (-3.1, False)])
def test_bracket_widened_once(data, transition, shift, found):
    convert_one, _ = staircase(data, shift=shift)
    result = search(data, transition, convert_one)
    print(f"shift {shift:+g} LSB: found {result.found}, widened {[edge.widened for edge in result.edges]}")
    assert result.found is found
    assert all(edge.widened for edge in result.edges)
    assert all(len(edge.ends) == 4 for edge in result.edges)
    if found:
        assert result.shift == pytest.approx(shift, abs=carry.RESOLUTION_LSB)


def test_no_figure_without_an_edge(data, transition, capsys):
    convert_one, _ = staircase(data, shift=3.1)
    result = search(data, transition, convert_one)
    arguments = type("Arguments", (), {"work": None, "netlist": "n", "header": "h", "weights": "w", "single": False, "decisions": 1})
    status = carry.finish(arguments, [result], [], lsb(data), VREF)
    printed = capsys.readouterr().out
    print(printed)
    assert status != 0
    assert "no figure" in printed
    assert not FIGURE.search(printed)


def test_failed_conversion_stops_the_search(data, transition):
    convert_one, calls = staircase(data, fail_at=0.5, seconds=0.05)
    with pytest.raises(InputError, match="DONE never rose"):
        search(data, transition, convert_one, jobs=2)
    print(f"stopped after {len(calls)} conversions, of 19 in a whole search")
    assert len(calls) <= 10


# Reading a conversion

def measures(data, vdd=VREF, **changes):
    values = {"t_done": "2.09e-07"}
    values |= {f"decision{k}": f"{vdd * (k % 2):e}" for k in range(1, data["decisions"] + 1)}
    values |= {f"defaults{bit}": f"{vdd * (bit == 1):e}" for bit in range(4)}
    values |= changes
    return "\n".join(f"{name:20s}= {value}" for name, value in values.items() if value is not None) + "\n"


def test_read_measures(data):
    decisions, defaults = carry.read_measures(measures(data), data, VREF, "run.log")
    print(f"decisions {decisions}, defaults {defaults}")
    assert decisions == [k % 2 for k in range(1, 12)]
    assert defaults == 2


@pytest.mark.parametrize("changes, message", [
    ({"t_done": None}, "DONE never rose"),
    ({"decision5": None}, "no decision5"),
    ({"defaults3": None}, "no defaults3"),
    ({"decision3": "0.9"}, "neither 0 nor VDD"),
    ({"decision3": "garbled"}, "not a number"),
])
def test_garbled_or_missing_measures_fail(data, changes, message):
    with pytest.raises(InputError, match=message):
        carry.read_measures(measures(data, **changes), data, VREF, "run.log")


def test_empty_log_fails(data):
    with pytest.raises(InputError, match="DONE never rose"):
        carry.read_measures("", data, VREF, "run.log")


def test_waves_missing_or_garbled(tmp_path):
    with pytest.raises(InputError, match="no waveforms"):
        carry.read_waves(tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text(" time v(clk)\n 0 0\n 1e-9 oops\n")
    with pytest.raises(InputError, match="not a table"):
        carry.read_waves(tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text(" time v(clk) v(sample)\n 0 0\n 1e-9 1\n")
    with pytest.raises(InputError, match="columns"):
        carry.read_waves(tmp_path / "waves.txt")


# Timing of the controls

def waves(data, decisions, decide_ns=None, change_ns=None, stray=None):
    """Waveforms of one conversion: each decision decide_ns after its rising edge (None stalls it), its
    controls change_ns after the decision or after the falling edge for a default."""
    count = data["decisions"]
    decide_ns = decide_ns or [1.5] * count
    change_ns = change_ns or [1.0] * count
    time = np.arange(0, 212e-9, 20e-12)
    high = VREF

    def step(at, before, after):
        return np.where(time < at, before, after)

    phase = (time - 8e-9) % PERIOD
    found = {"time": time, "clk": np.where((time >= 8e-9) & (phase < PERIOD / 2), high, 0.0),
             "track": step(32e-9, 1.0, 0.0), "sample": step(33e-9, high, 0.0) + step(209e-9, 0.0, high),
             "done": step(208.9e-9, 0.0, high), "outp": np.full(time.size, high), "outn": np.full(time.size, high)}
    levels = dacsettle.start_levels(data)
    for name in logic_controls(data):
        found[name.lower()] = np.full(time.size, (1 - levels["B" + name[1:]]) * high)
    for index in range(count):
        rise = 40e-9 + index * PERIOD
        fall = rise + PERIOD / 2
        if decide_ns[index] is None:
            valid = fall
        else:
            valid = rise + decide_ns[index] * 1e-9
            name = "outp" if decisions[index] else "outn"
            found[name] = np.where((time >= valid) & (time < fall), 0.0, found[name])
        if index < count - 1:
            for port, level in dacsettle.moves(data, index + 1, decisions[index]).items():
                found["d" + port[1:].lower()] = step(valid + change_ns[index] * 1e-9, found["d" + port[1:].lower()], (1 - level) * high)
    if stray:
        name, at = stray
        found[name] = step(at, found[name], high - found[name])
    return found


def test_timing_margin(data):
    decisions = [1, 0] * 5 + [1]
    rows, margin, order = carry.timing(data, waves(data, decisions), decisions, VREF, "waves.txt")
    print(f"least margin {margin:.3f} ns, least order {order:.3f} ns")
    assert margin == pytest.approx(16 - 2.5, abs=0.05)
    assert order == pytest.approx(1.0, abs=0.05)
    assert [row["seen"] for row in rows] == decisions


@pytest.mark.parametrize("late", [2, 5])
def test_least_margin_either_decision(data, late):
    decisions = [1, 0] * 5 + [1]
    decide = [1.5] * 11
    decide[late] = 6.0
    decide[7 - late] = 4.0
    rows, margin, _ = carry.timing(data, waves(data, decisions, decide_ns=decide), decisions, VREF, "waves.txt")
    print(f"decisions at {decide}: least margin {margin:.3f} ns")
    assert margin == pytest.approx(16 - 7.0, abs=0.05)


@pytest.mark.parametrize("change, margin", [(7.1, 0.9), (6.9, 1.1)])
def test_margin_near_the_guard(data, change, margin):
    decisions = [0] * 11
    stalled = [1.5] * 11
    stalled[3] = None
    changes = [1.0] * 11
    changes[3] = change
    rows, found, _ = carry.timing(data, waves(data, decisions, decide_ns=stalled, change_ns=changes), decisions, VREF, "waves.txt")
    print(f"default at decision 4, change {change} ns after the falling edge: margin {found:.3f} ns")
    assert rows[3]["seen"] is None
    assert found == pytest.approx(margin, abs=0.05)


def test_change_before_valid(data):
    decisions = [1] * 11
    changes = [1.0] * 11
    changes[2] = -0.5
    _, _, order = carry.timing(data, waves(data, decisions, change_ns=changes), decisions, VREF, "waves.txt")
    print(f"a change 0.5 ns before its decision: least order {order:.3f} ns")
    assert order == pytest.approx(-0.5, abs=0.05)


def test_plates_that_do_not_follow_d(data):
    decisions = [1] * 11
    drawn = waves(data, decisions)
    with pytest.raises(InputError, match="decision 2 reads 0 from D"):
        carry.timing(data, drawn, [1, 0] + [1] * 9, VREF, "waves.txt")
    with pytest.raises(InputError, match="DPT changes"):
        carry.timing(data, waves(data, decisions, stray=("dpt", 100e-9)), decisions, VREF, "waves.txt")
    with pytest.raises(InputError, match="after decision 4"):
        carry.timing(data, waves(data, decisions, stray=("dp4", 150e-9)), decisions, VREF, "waves.txt")


def test_missing_waveform(data):
    drawn = waves(data, [1] * 11)
    del drawn["outn"]
    with pytest.raises(InputError, match="no waveform of outn"):
        carry.timing(data, drawn, [1] * 11, VREF, "waves.txt")


# The deck

def test_committed_deck_fits_the_weights(data):
    text = (ROOT / carry.DECK).read_text()
    carry.check_deck(text, data, carry.DECK)
    deck = carry.conversion_deck(text, "/run/header.spice", "/run/cells.spice", 1.25e-3)
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert ".param vin = 1.250000000e-03" in deck
    assert 'sim_args=["sar_logic.vvp"]' in deck


@pytest.mark.parametrize("before, after, message", [
    ("+ clk clkb outp outn vdd vss sar_core", "+ clkb clk outp outn vdd vss sar_core", "Xdut"),
    ("dpt_d dnt_d\n+ d1_d", "dnt_d dpt_d\n+ d1_d", "Alogic"),
    (".param vin = 0\n", "", ".param vin"),
    (".include cells.spice\n", "", "cells.spice"),
])
def test_deck_that_does_not_fit(data, before, after, message):
    text = (ROOT / carry.DECK).read_text()
    assert before in text
    with pytest.raises(InputError, match=re.escape(message)):
        carry.check_deck(text.replace(before, after, 1), data, "carry.sp")


# The second computation

def caps_record(data, tmp_path, unit=10.0, parasitic=370.0):
    """A linearity record of an exact array of unit fF units."""
    matrix = {}
    for side in cdac.SIDES:
        own, other = f"TOP{side}", f"TOP{'N' if side == 'P' else 'P'}"
        switched = 0.0
        for role, units in cdac.entities(data, side):
            matrix[role.bottom] = {own: units * unit, other: 0.0}
            switched += units * unit
        matrix[own] = {own: switched + parasitic}
    path = tmp_path / "caps.json"
    path.write_text(json.dumps({"vref": VREF, "caps_fF": matrix}))
    return path


@pytest.mark.parametrize("width, status", [(1.09, 0), (1.11, 1), (0.91, 0), (0.89, 1)])
def test_compare_with_linearity(data, tmp_path, capsys, width, status):
    weights = tmp_path / "w10.json"
    weightset.save(data, weights)
    record = tmp_path / "carry.json"
    record.write_text(json.dumps({"transitions": [{"code": 512, "widths_lsb": [1.0, width]}]}))
    found = carry.compare(record, caps_record(data, tmp_path), weights)
    printed = capsys.readouterr().out
    print(printed)
    assert found == status
    assert float(FIGURE.search(printed).group(2)) == pytest.approx(abs(width - 1), abs=1e-4)


def test_compare_bad_record(data, tmp_path):
    weights = tmp_path / "w10.json"
    weightset.save(data, weights)
    record = tmp_path / "carry.json"
    record.write_text("{\"transitions\": ")
    with pytest.raises(InputError, match="not JSON"):
        carry.compare(record, caps_record(data, tmp_path), weights)
    record.write_text("{}")
    with pytest.raises(InputError, match="no transitions"):
        carry.compare(record, caps_record(data, tmp_path), weights)
    record.write_text(json.dumps({"transitions": [{"code": 1023, "widths_lsb": [1.0, 1.0]}]}))
    with pytest.raises(InputError, match="inner codes"):
        carry.compare(record, caps_record(data, tmp_path), weights)
    record.write_text(json.dumps({"transitions": [{"code": 512}]}))
    with pytest.raises(InputError, match="without its code or widths"):
        carry.compare(record, caps_record(data, tmp_path), weights)


# Whole conversions under ngspice and Icarus, on the behavioural stand-in for sar_core

def stub_run(tmp_path, *options, core=STUB_CORE, rtl=ROOT / carry.RTL, extra=""):
    header = tmp_path / "header.spice"
    header.write_text("* stub\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(stub_latched(core.read_text()) + extra)
    command = [sys.executable, "-m", "cadris.cli", "carry", "--netlist", str(netlist), "--header", str(header),
               "--work", str(tmp_path / "work"), "--weights", str(tmp_path / "w10.json"), "--rtl", str(rtl), *options]
    weightset.save(weightset.weight_set(10, 2), tmp_path / "w10.json")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done, dict(FIGURE.findall(done.stdout))


needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")), reason="ngspice and iverilog run the conversions")


@needs_tools
def test_search_on_the_stub_core(tmp_path):
    done, figures = stub_run(tmp_path, "--jobs", "3")
    assert done.returncode == 0
    assert float(figures["dnl_lsb"]) <= carry.RESOLUTION_LSB
    assert abs(float(figures["shift_lsb"])) <= carry.RESOLUTION_LSB
    assert figures["flagged"] == "0"
    assert float(figures["timing_margin_ns"]) > 10
    assert 0 < float(figures["timing_order_ns"]) < 2
    record = json.loads((tmp_path / "work" / carry.RECORD).read_text())
    assert record["transitions"][0]["code"] == 512


@needs_tools
def test_single_conversion_on_the_stub_core(tmp_path):
    done, figures = stub_run(tmp_path, "--single")
    assert done.returncode == 0
    assert figures["edge_code_distance"] == "0"
    assert figures["flagged"] == "0"


@needs_tools
def test_stalled_comparator_defaults_every_decision(tmp_path):
    done, figures = stub_run(tmp_path, "--single", extra=".param stub_decides = 0\n")
    assert done.returncode == 0
    assert figures["flagged"] == "11"
    assert figures["edge_code_distance"] == "511"


@needs_tools
def test_conversion_without_done_fails(tmp_path):
    done, figures = stub_run(tmp_path, "--single", rtl=NEVER_DONE)
    assert done.returncode != 0
    assert "DONE never rose" in done.stderr
    assert not figures
    assert not (tmp_path / "work" / carry.RECORD).exists()


def test_bad_inputs_fail_before_any_run(tmp_path):
    weightset.save(weightset.weight_set(10, 2), tmp_path / "w10.json")
    header = tmp_path / "header.spice"
    header.write_text("* no supply\n")
    good = tmp_path / "good.spice"
    good.write_text("* stub\n.param vdd=1.8\n")
    base = [sys.executable, "-m", "cadris.cli", "carry", "--weights", str(tmp_path / "w10.json")]
    cases = [
        (["--netlist", str(STUB_CORE), "--header", str(header), "--work", str(tmp_path / "a")], "no .param vdd"),
        (["--netlist", str(tmp_path / "none.spice"), "--header", str(good), "--work", str(tmp_path / "b")], "none.spice"),
        (["--netlist", str(STUB_CORE), "--header", str(good), "--work", str(tmp_path / "d"), "--deck", str(header)], "Xdut"),
        (["--netlist", str(STUB_CORE), "--header", str(good), "--work", str(tmp_path / "e"), "--rtl", str(header)], "iverilog failed"),
        (["--header", str(header), "--work", str(tmp_path / "c")], "--netlist is needed"),
        (["--compare", str(tmp_path / "carry.json")], "--compare needs --linearity"),
    ]
    for options, message in cases:
        done = subprocess.run(base + options, cwd=ROOT, capture_output=True, text=True)
        print(done.stderr.strip())
        assert done.returncode != 0
        assert message in done.stderr
        assert len(done.stderr.strip().splitlines()) == 1
        assert not done.stdout.strip()
