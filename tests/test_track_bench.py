"""Track testbench against a stub sar_core"""

import json
import math
import re
from pathlib import Path

import pytest

from cadris.core import dacsettle, track
from cadris.study import weights as weightset

from benchlib import (STUB, STUB_UNIT_F, STUB_VREF, assert_refused, port_units, run_bench, stub_header, stub_lsb_v,
                      stub_params, stub_plate_f)

ROOT = Path(__file__).resolve().parent.parent
CASE_ERROR = re.compile(r"error ([-+]\d+\.\d+) LSB$", re.MULTILINE)
READS = re.compile(r"reference ([-+]\d+\.\d+) mV \(transfers ([-+]\d+\.\d+) mV\)")
PLATES = re.compile(r"TOPP ([-+]\d+\.\d+) mV, TOPN ([-+]\d+\.\d+) mV")
WORST = re.compile(r"(?m)^track: worst is case (\d)")
VREF = STUB_VREF
UNIT_F = STUB_UNIT_F
TOP_SWITCH = ".model stub_top sw vt=0.5 vh=0 ron=100 roff=1e13"


@pytest.fixture(scope="module")
def data():
    return weightset.weight_set(10, 2)


def stub_text(parameters=None, top_ohm=None):
    text = stub_params(parameters)
    if top_ohm is not None:
        text, count = re.subn(rf"(?m)^{re.escape(TOP_SWITCH)}$", TOP_SWITCH.replace("ron=100", f"ron={top_ohm}"), text)
        assert count == 1, f"{STUB}: no single stub_top model"
    return text


@pytest.fixture
def bench(tmp_path, data):
    weights = tmp_path / "w10.json"
    weightset.save(data, weights)

    def run(parameters=None, text=None, netlist=None, head=None, weights_path=None, step=None, top_ohm=None):
        if netlist is None:
            netlist = tmp_path / "sar_core.spice"
            netlist.write_text(text if text is not None else stub_text(parameters, top_ohm))
        work = tmp_path / "run"
        options = ["--netlist", str(netlist),
                   "--header", str(head or stub_header(tmp_path)), "--work", str(work), "--weights", str(weights_path or weights)]
        if step is not None:
            options += ["--step", str(step)]
        return run_bench("track", options, work / track.RECORD, ROOT)
    return run


def case_errors(done):
    errors = [float(value) for value in CASE_ERROR.findall(done.stdout)]
    assert len(errors) == 3, f"expected two case errors and the worst's, found {errors}"
    return errors[:2]


# Hand model of the stub's sampling network

def kick_charge(data, fraction):
    """Charge (C) that each side's bottom plates take when the input switches close, {side: charge}.
    The top plate floats from the first conversion's end until SAMPLE rises, and then returns to VCM with
    its bottom plates floating, so they start from their end state shifted by the plate's residue."""
    count = port_units(data)
    first, _, states, _ = dacsettle.plan(data, VREF, fraction)
    end = states[-1]
    charge = {}
    for side, sign in (("P", 1), ("N", -1)):
        ports = [port for port in count if port[1] == side]
        before = VREF / 2 + sign * first / 2
        after = VREF / 2 - sign * first / 2
        residue = sum(count[port] * UNIT_F * (end[port] * VREF - before) for port in ports) / stub_plate_f(data)
        charge[side] = sum(count[port] * UNIT_F * (after - end[port] * VREF + residue) for port in ports)
    return charge


def slow_tau(data, top_ohm):
    """Slow time constant (s) of one side. The top switch drains the plate's charge through C_total, and
    the charge also passes the input's 50 ohm and each port's 20 ohm, which in that mode add
    R C^2 / C_total for each capacitance C that they charge."""
    squares = sum((count * UNIT_F) ** 2 for port, count in port_units(data).items() if port[1] == "P")
    array = data["total_units"] * UNIT_F
    return top_ohm * stub_plate_f(data) + (track.SOURCE_OHM * array ** 2 + track.SWITCH_OHM * squares) / stub_plate_f(data)


def predicted(data, top_ohm, fraction):
    """Error at decision 1 (LSB) and each plate's distance from VCM as the input switches open (V)."""
    charge = kick_charge(data, fraction)
    tau = slow_tau(data, top_ohm)
    left = math.exp(-(track.OPEN - track.CLOSE) / tau)
    error = (charge["P"] - charge["N"]) / stub_plate_f(data) * left / stub_lsb_v(data)
    plates = [top_ohm * charge[side] / tau * left for side in "PN"]
    print(f"top switch {top_ohm} ohm, step {fraction:+} first: tau {tau * 1e9:.4f} ns, predicted error {error:+.4f} LSB, "
          f"plates {plates[0] * 1e3:+.4f} mV and {plates[1] * 1e3:+.4f} mV")
    return error, plates


# Figures

def test_fast_switch_settles(bench, data):
    done, figures, record = bench()

    assert done.returncode == 0, done.stderr
    assert figures["error_lsb"] < 0.05
    assert "settle_ns" in figures

    # Settling time from the plates' slow decay: both plates move by R_top q / tau at first
    charge = kick_charge(data, -track.STEP)
    tau = slow_tau(data, 100)
    start = 100 * abs(charge["P"] - charge["N"]) / tau
    expected = tau * math.log(start / (track.SETTLED_LSB * stub_lsb_v(data)))
    print(f"settling predicted {expected * 1e9:.3f} ns")
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.05)
    assert json.loads(record.read_text())["lsb_mv"] == pytest.approx(stub_lsb_v(data) * 1e3, rel=1e-4)


def test_slow_switch_matches_the_hand_model(bench, data):
    # Each side's kick is the charge q that its bottom plates take from the input when the switches close.
    # The top switch drains q with the network's slow time constant, so what is left when the input
    # switches open is q exp(-T / tau), which the top plate carries into decision 1 as q / C_total.
    top_ohm = 800
    error, plates = predicted(data, top_ohm, -track.STEP)

    done, figures, _ = bench(top_ohm=top_ohm)

    assert done.returncode == 0, done.stderr
    assert 1 < abs(error) < 3
    assert figures["error_lsb"] == pytest.approx(abs(error), rel=0.15)
    assert case_errors(done)[0] == pytest.approx(error, rel=0.15)
    measured = [float(value) * 1e-3 for value in PLATES.findall(done.stdout)[0]]
    assert measured == pytest.approx(plates, rel=0.15)
    assert "settle_ns" not in figures
    assert done.stdout.count("not settled") == 2


def asymmetric_switch(up_ohm, down_ohm):
    """TOPP's switch as a resistance that depends on the side of VCM that the plate is on.

    A different but fixed resistance on each side would give both cases the same error, because the
    second case mirrors the first."""
    text = stub_text()
    switch = (f"Btopp topp VCM I = v(hold) > 0.5 ? v(topp, VCM) / (v(topp, VCM) > 0 ? {up_ohm} : {down_ohm}) : 0")
    text, count = re.subn(r"(?m)^Stopp topp VCM hold VSS stub_top$", switch, text)
    assert count == 1, f"{STUB}: no single Stopp line"
    return text


# Case 1 kicks TOPP up and case 2 down
@pytest.mark.parametrize("up_ohm, down_ohm, worst", [(800, 600, 1), (600, 800, 2)], ids=["case 1 worse", "case 2 worse"])
def test_worst_of_two_cases(bench, up_ohm, down_ohm, worst):
    done, figures, record = bench(text=asymmetric_switch(up_ohm, down_ohm))

    assert done.returncode == 0, done.stderr
    errors = case_errors(done)
    print(f"case errors {errors}")
    assert abs(errors[worst - 1]) > 2 * abs(errors[2 - worst])
    assert figures["error_lsb"] == pytest.approx(max(abs(error) for error in errors), abs=1e-5)
    assert int(WORST.search(done.stdout)[1]) == worst
    assert json.loads(record.read_text())["worst"] == worst


def level_offset(data, level):
    """Move (LSB) of the differential value when BN5, which starts at VREF, is driven to level x VREF."""
    return (1 - level) * VREF * port_units(data)["BN5"] * UNIT_F / stub_plate_f(data) / stub_lsb_v(data)


@pytest.mark.parametrize("level", [0.925, 0.875], ids=["just inside", "just past"])
def test_reference_against_the_transfers(bench, data, level):
    offset = level_offset(data, level)
    print(f"BN5 at {level} VREF moves the reference by {offset:+.3f} LSB against a bound of {track.REFERENCE_LSB} LSB")

    done, figures, record = bench({"stub_high_n5": level})

    if offset < track.REFERENCE_LSB:
        assert done.returncode == 0, done.stderr
        reads = READS.findall(done.stdout)
        assert len(reads) == 2
        for reference, transfers in reads:
            assert (float(reference) - float(transfers)) * 1e-3 / stub_lsb_v(data) == pytest.approx(offset, abs=0.05)
        assert figures["error_lsb"] < 0.05
    else:
        assert_refused(done, figures, record, "reference run of case 1")


# Bad input

def test_missing_netlist_is_refused(bench, tmp_path):
    assert_refused(*bench(netlist=tmp_path / "nothing.spice"), "nothing.spice")


def test_netlist_without_the_cell_is_refused(bench):
    assert_refused(*bench(text=stub_text().replace(".subckt sar_core", ".subckt core")), "no .subckt sar_core")


def test_ports_out_of_order_are_refused(bench):
    text = stub_text().replace(".subckt sar_core BPA1 BPB1", ".subckt sar_core BPB1 BPA1", 1)
    assert_refused(*bench(text=text), "port 1", "BPA1")


def test_garbled_weights_are_refused(bench, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"bits": 10,')
    assert_refused(*bench(weights_path=garbled), "garbled.json")


def test_header_without_supply_is_refused(bench, tmp_path):
    assert_refused(*bench(head=stub_header(tmp_path, vdd=None)), ".param vdd")


def test_failed_simulation_is_refused(bench):
    text = stub_text().replace(".ends", "Xbroken topp topn nosuchcell\n.ends")
    assert_refused(*bench(text=text), "ngspice failed")


def test_stale_record_is_removed(bench, tmp_path):
    stale = tmp_path / "run" / track.RECORD
    stale.parent.mkdir()
    stale.write_text("{}\n")
    assert_refused(*bench(netlist=tmp_path / "nothing.spice"), "nothing.spice")


@pytest.mark.parametrize("step", [0, 1.2, float("nan")], ids=["zero", "outside", "nan"])
def test_step_outside_the_window_is_refused(bench, step):
    assert_refused(*bench(step=step), "--step")
