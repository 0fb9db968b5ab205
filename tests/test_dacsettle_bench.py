"""Settling testbench against a stub sar_core"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cadris.core import dacsettle
from cadris.study import convert, weights as weightset

from benchlib import (STUB_UNIT_F, STUB_VREF, assert_refused, port_units, run_bench, stub_header, stub_lsb_v, stub_params,
                      stub_plate_f)

ROOT = Path(__file__).resolve().parent.parent
LEAST = re.compile(r"least margin at decision (\d+) of input (\S+) mV")
VREF = STUB_VREF
UNIT_F = STUB_UNIT_F
TOLERANCE_LSB = 0.02

# The stub's drivers turn on three quarters into SAMPLE's fall and follow their control's ramp
ENABLE_AT = dacsettle.SAMPLE_FALL + 0.75 * dacsettle.CONTROL_EDGE
STEP_LAG = dacsettle.CONTROL_EDGE / 2


@pytest.fixture(scope="module")
def data():
    return weightset.weight_set(10, 2)


def transitions(data, fraction):
    """Every bottom plate's steps as (time, port, volts): the start levels, then the moves."""
    vin, _, _, steps = dacsettle.plan(data, VREF, fraction)
    start = dacsettle.start_levels(data)
    found = []
    for port, level in start.items():
        sampled = VREF / 2 + (vin / 2 if port[1] == "P" else -vin / 2)
        found.append((ENABLE_AT, port, level * VREF - sampled))
    for step, changed in enumerate(steps, 1):
        for port, level in changed.items():
            found.append((dacsettle.step_time(step) + STEP_LAG, port, (level - start[port]) * VREF))
    return found


def predicted_lsb(data, taus, fraction, decision):
    """Error (LSB) that slow drivers leave at a decision. Each slow port must be alone on its side, with the
    others held by fast drivers. Its plate then lags its own level by x, which decays with its own time
    constant; its own step takes the step out of x, and a step dV of another port of its side puts
    C dV / (C_plate - C_own) into x, because the floating top plate carries the slow plate along. The top
    plate is off by C_own x / C_plate."""
    assert len({port[1] for port in taus}) == len(taus), f"two slow ports on one side: {sorted(taus)}"
    count = port_units(data)
    at = dacsettle.read_time(decision)
    error = 0.0
    for port, tau in taus.items():
        own = count[port] * UNIT_F
        lag = 0.0
        for time, other, volts in transitions(data, fraction):
            if other[1] != port[1] or time >= at:
                continue
            jump = -volts if other == port else count[other] * UNIT_F * volts / (stub_plate_f(data) - own)
            lag += jump * math.exp(-(at - time) / tau)
        error += own * lag / stub_plate_f(data) * (1 if port[1] == "P" else -1)
    return error / stub_lsb_v(data)


def resistance(data, port, tau):
    """Stub driver resistance that gives the port time constant tau with the rest of its plate held."""
    own = port_units(data)[port] * UNIT_F
    return tau / (own * (stub_plate_f(data) - own) / stub_plate_f(data))


def predicted_margins(data, taus):
    """{(input fraction, decision): margin (LSB)} over both conversions and every decision."""
    allowed = dacsettle.allowances(data)
    return {(fraction, decision): allowed[decision - 1] - abs(predicted_lsb(data, taus, fraction, decision))
            for fraction in dacsettle.INPUTS for decision in range(1, data["decisions"] + 1)}


def tuned(data, port, margin):
    """Time constant of one slow port that brings the least predicted margin to margin, by bisection."""
    low, high = 0.5e-9, 30e-9
    for _ in range(60):
        middle = (low + high) / 2
        if min(predicted_margins(data, {port: middle}).values()) < margin:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def least_predicted(data, taus):
    margins = predicted_margins(data, taus)
    where = min(margins, key=margins.get)
    print(f"slow ports {', '.join(f'{port} {tau * 1e9:.3f} ns' for port, tau in taus.items())}: "
          f"least predicted margin {margins[where]:+.4f} LSB at decision {where[1]} of input {where[0]:+}")
    return where, margins[where]


def slow(data, taus):
    return {f"stub_r_{port[1:].lower()}": f"{resistance(data, port, tau):.6g}" for port, tau in taus.items()}


@pytest.fixture
def bench(tmp_path, data):
    weights = tmp_path / "w10.json"
    weightset.save(data, weights)

    def run(parameters=None, text=None, netlist=None, head=None, weights_path=None, inputs=()):
        if netlist is None:
            netlist = tmp_path / "sar_core.spice"
            netlist.write_text(text if text is not None else stub_params(parameters))
        work = tmp_path / "run"
        options = ["--netlist", str(netlist),
                   "--header", str(head or stub_header(tmp_path)), "--work", str(work), "--weights", str(weights_path or weights)]
        if inputs:
            options += ["--inputs", *map(str, inputs)]
        return run_bench("dacsettle", options, work / dacsettle.RECORD, ROOT)
    return run


def least(done):
    match = LEAST.search(done.stdout)
    assert match, "no line with the least margin"
    return int(match[1]), float(match[2])


# Rule and switching

def test_allowances_follow_the_rule(data):
    assert dacsettle.allowances(data) == pytest.approx([33.5, 17.5, 9.5, 5.5, 3.5, 1.5, 0.5, 0.5, 0.1, 0.1, 0.1])


@pytest.mark.parametrize("fraction", [0.31, -0.31, 0.9, -0.05, 0.0017])
def test_levels_agree_with_the_loop(data, fraction):
    """With ideal capacitances, the plates before each decision lean the way the loop decided."""
    transfers = {port: ((count / data["total_units"], 0.0) if port[1] == "P" else (0.0, count / data["total_units"]))
                 for port, count in port_units(data).items()}
    vin, decided, states, _ = dacsettle.plan(data, VREF, fraction)
    leaning = [int(dacsettle.expected(transfers, state, VREF, vin) < 0) for state in states]
    print(f"input {fraction:+} of the window: loop {decided}, plates {leaning}")

    assert leaning == decided


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 11e-9, 1101)
    error = -0.2 * np.exp(-time / 2.5e-9)

    assert dacsettle.time_constant(time, error, 0, 11e-9, 0.2) == pytest.approx(2.5e-9, rel=1e-3)
    assert dacsettle.time_constant(time, error, 0, 11e-9, 0.001) is None


# Figures

def test_fast_drivers_leave_the_floor(bench):
    done, figures, record = bench()

    assert done.returncode == 0, done.stderr
    assert figures["settle_margin_lsb"] == pytest.approx(0.1, abs=0.002)
    assert figures["settle_lsb"] == pytest.approx(-figures["settle_margin_lsb"])
    assert json.loads(record.read_text())["lsb_mv"] == pytest.approx(stub_lsb_v(weightset.weight_set(10, 2)) * 1e3, rel=1e-4)


def window_mv(data, fraction):
    return fraction * convert.window(data, VREF) * 1e3


# The floor of 0.1 LSB at decisions 9 to 11 caps every margin at 0.1 LSB
@pytest.mark.parametrize("margin", [0.05, -0.05], ids=["just inside", "just past"])
def test_slow_driver_near_its_allowance(bench, data, margin):
    taus = {"BP4": tuned(data, "BP4", margin)}
    (fraction, decision), expected = least_predicted(data, taus)

    done, figures, _ = bench(slow(data, taus))

    assert done.returncode == 0, done.stderr
    assert figures["settle_margin_lsb"] == pytest.approx(expected, abs=TOLERANCE_LSB)
    assert (figures["settle_margin_lsb"] < 0) == (margin < 0)
    assert figures["settle_lsb"] == pytest.approx(-figures["settle_margin_lsb"])
    assert least(done) == (decision, pytest.approx(window_mv(data, fraction), abs=0.01))


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)], ids=["decision 5 worse", "decision 6 worse"])
def test_least_margin_over_decisions(bench, data, first, second):
    # In the first conversion BP4 steps after decision 4 and BN5 after decision 5
    taus = {"BP4": tuned(data, "BP4", first), "BN5": tuned(data, "BN5", second)}
    (fraction, decision), expected = least_predicted(data, taus)
    assert (fraction, decision) == (dacsettle.INPUTS[0], 5 if first < second else 6)

    done, figures, _ = bench(slow(data, taus))

    assert done.returncode == 0, done.stderr
    assert least(done) == (decision, pytest.approx(window_mv(data, fraction), abs=0.01))
    assert figures["settle_margin_lsb"] == pytest.approx(expected, abs=TOLERANCE_LSB)


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)], ids=["positive input worse", "negative input worse"])
def test_least_margin_over_conversions(bench, data, first, second):
    # Decision 4 goes one way for each input, so BP4 steps in the first conversion and BN4 in the second
    taus = {"BP4": tuned(data, "BP4", first), "BN4": tuned(data, "BN4", second)}
    (fraction, decision), expected = least_predicted(data, taus)
    assert (fraction, decision) == (dacsettle.INPUTS[0 if first < second else 1], 5)

    done, figures, _ = bench(slow(data, taus))

    assert done.returncode == 0, done.stderr
    assert least(done) == (decision, pytest.approx(window_mv(data, fraction), abs=0.01))
    assert figures["settle_margin_lsb"] == pytest.approx(expected, abs=TOLERANCE_LSB)


def test_wrong_level_is_caught(bench, data):
    """A driver that settles fast to 0.9 VREF: its plate's own late value would show no error at all."""
    done, figures, record = bench({"stub_high_n6": 0.9})

    offset = 0.1 * VREF * port_units(data)["BN6"] * UNIT_F / stub_plate_f(data) / stub_lsb_v(data)
    assert done.returncode == 0, done.stderr
    assert figures["settle_margin_lsb"] == pytest.approx(0.1 - offset, abs=0.01)
    assert figures["settle_margin_lsb"] < 0

    # In the conversion where BN6 never steps, every decision carries the error
    held = [index for index, fraction in enumerate(dacsettle.INPUTS)
            if not any("BN6" in changed for changed in dacsettle.plan(data, VREF, fraction)[3])]
    assert held, "BN6 steps in every conversion"
    rows = json.loads(record.read_text())["conversions"][held[0]]["rows"]
    assert all(abs(abs(row["error_lsb"]) - offset) < 0.01 for row in rows)


# Bad input

def test_missing_netlist_is_refused(bench, tmp_path):
    assert_refused(*bench(netlist=tmp_path / "nothing.spice"), "nothing.spice")


def test_netlist_without_the_cell_is_refused(bench):
    assert_refused(*bench(text=stub_params().replace(".subckt sar_core", ".subckt core")), "no .subckt sar_core")


def test_ports_out_of_order_are_refused(bench):
    text = stub_params().replace(".subckt sar_core BPA1 BPB1", ".subckt sar_core BPB1 BPA1", 1)
    assert_refused(*bench(text=text), "port 1", "BPA1")


def test_garbled_weights_are_refused(bench, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"bits": 10,')
    assert_refused(*bench(weights_path=garbled), "garbled.json")


def test_header_without_supply_is_refused(bench, tmp_path):
    assert_refused(*bench(head=stub_header(tmp_path, vdd=None)), ".param vdd")


def test_failed_simulation_is_refused(bench):
    text = stub_params().replace(".ends", "Xbroken topp topn nosuchcell\n.ends")
    assert_refused(*bench(text=text), "ngspice failed")


@pytest.mark.parametrize("inputs", [(0.5, 1.0), (-1.2,), (float("nan"),)], ids=["window edge", "outside", "nan"])
def test_input_outside_the_window_is_refused(bench, inputs):
    assert_refused(*bench(inputs=inputs), "--inputs")
