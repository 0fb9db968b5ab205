"""Hold testbench against a stub sar_core"""

import re
from pathlib import Path

import pytest

from cadris.core import dacsettle, hold
from cadris.study import weights as weightset

from benchlib import STUB, assert_refused, run_bench, stub_lsb_v, stub_params, stub_plate_f

ROOT = Path(__file__).resolve().parent.parent
DRIFTS = re.compile(r"(?m)^hold: input .* drift ([-+]\d+\.\d+) LSB$")
ARRAY_LINE = "Cparp topp VSS {stub_cpar}"


@pytest.fixture(scope="module")
def data():
    return weightset.weight_set(10, 2)


def stub_text(extra=""):
    text = stub_params()
    if extra:
        text, count = re.subn(rf"(?m)^{re.escape(ARRAY_LINE)}$", ARRAY_LINE + "\n" + extra, text)
        assert count == 1, f"{STUB}: no single {ARRAY_LINE}"
    return text


@pytest.fixture
def bench(tmp_path, data):
    weights = tmp_path / "w10.json"
    weightset.save(data, weights)
    header = tmp_path / "header.spice"
    header.write_text("* No models\n.option seed=1\n.temp 27\n.param vdd=1.8\n")

    def run(text=None, netlist=None, head=None, inputs=()):
        if netlist is None:
            netlist = tmp_path / "sar_core.spice"
            netlist.write_text(text if text is not None else stub_text())
        work = tmp_path / "run"
        options = ["--netlist", str(netlist), "--header", str(head or header), "--work", str(work), "--weights", str(weights)]
        if inputs:
            options += ["--inputs", *map(str, inputs)]
        return run_bench("hold", options, work / hold.RECORD, ROOT)
    return run


def test_ideal_plates_drift_by_the_bias_resistors(bench, data):
    # The deck's 1 Gohm bias resistors, which give the plates a level for .ac, draw each plate toward VCM,
    # so the differential value shrinks by 2 (|diff| / 2) / 1 Gohm * t / C: the bench's floor
    done, figures, record = bench()
    diff = abs(float(re.search(r"top plates ([-+]\d+\.\d+) mV", done.stdout)[1])) * 1e-3
    span = dacsettle.read_time(data["decisions"]) - dacsettle.read_time(1)
    floor = diff / dacsettle.BIAS_OHM * span / stub_plate_f(data) / stub_lsb_v(data)
    print(f"  floor by hand {floor:.5f} LSB")
    assert done.returncode == 0 and record.exists()
    assert figures["drift_lsb"] == pytest.approx(floor, rel=0.05)


def test_leak_current_by_hand(bench, data):
    # A constant 100 nA into TOPP adds I t / C to it between decision 1 and the last decision
    span = dacsettle.read_time(data["decisions"]) - dacsettle.read_time(1)
    predicted = 100e-9 * span / stub_plate_f(data) / stub_lsb_v(data)
    done, figures, _ = bench(stub_text("Ileak VSS topp 100n"))
    drifts = [float(value) for value in DRIFTS.findall(done.stdout)]
    print(f"  predicted {predicted:.4f} LSB beside the floor of test_ideal_plates_drift_by_the_bias_resistors")
    assert done.returncode == 0
    # The current lifts TOPP for either input; the bias floor shrinks |diff| for both, so the two differ by twice it
    assert (drifts[0] + drifts[1]) / 2 == pytest.approx(predicted, rel=0.02)


@pytest.mark.parametrize("inputs", [(0.98, -0.98), (-0.98, 0.98)])
def test_worst_of_two_inputs_in_either_order(bench, inputs):
    # A resistor from TOPP to VSS drains the plate by an amount that follows its level, which differs
    # between the two inputs
    done, figures, _ = bench(stub_text("Rleak topp VSS 2e5"), inputs=inputs)
    drifts = [float(value) for value in DRIFTS.findall(done.stdout)]
    assert len(drifts) == 2 and abs(abs(drifts[0]) - abs(drifts[1])) > 0.05
    assert figures["drift_lsb"] == pytest.approx(max(abs(value) for value in drifts), abs=1e-5)


def test_missing_netlist_fails(bench, tmp_path):
    assert_refused(*bench(netlist=tmp_path / "none.spice"), "none.spice")


def test_header_without_supply_fails(bench, tmp_path):
    head = tmp_path / "bare.spice"
    head.write_text("* No models\n.temp 27\n")
    assert_refused(*bench(head=head), ".param vdd")


def test_failed_simulation_fails(bench):
    assert_refused(*bench(stub_text("Xbroken topp no_such_cell")), "ngspice failed")


@pytest.mark.parametrize("inputs", [(1.0,), (-1.2,), (float("nan"),)])
def test_input_outside_the_window_fails(bench, inputs):
    assert_refused(*bench(inputs=inputs), "--inputs")
