"""The design's settling rule (review E1) and its demonstration with the behavioural loop"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadris.files import InputError
from cadris.study import convert, settle, weights as weightset

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "w4_hand.json"


@pytest.fixture(scope="module")
def ten_bit():
    return weightset.weight_set(10, 2)


@pytest.fixture(scope="module")
def clean(ten_bit):
    return convert.linearity(convert.ideal(ten_bit))


# The rule by hand

def test_large_and_small_step_by_hand(ten_bit):
    steps = settle.driver_rule(ten_bit)["steps"]
    first, eighth = steps[0], steps[7]
    print(f"step 1: {first['n_tau']:.4f} tau, {first['tau_max_ns']:.3f} ns; step 8: {eighth['n_tau']:.4f} tau, {eighth['tau_max_ns']:.3f} ns")

    # Step 1: C_1 = 256 LSB seen by decision 2 (q_2 = 36): 256 e^-n = 18 - 0.5, n = ln(256 / 17.5) = 2.6830
    assert (first["move"], first["decision"], first["tolerance"], first["allowance"]) == (256, 2, 18, 17.5)
    assert first["n_tau"] == pytest.approx(2.6830, abs=1e-4)
    assert first["tau_max_ns"] == pytest.approx(11 / 2.6830, abs=1e-3)
    # Step 8: C_8 = 3 LSB seen by decision 9 (q_9 = 0): the floor, 3 e^-n = 0.1, n = ln 30 = 3.4012
    assert (eighth["move"], eighth["decision"], eighth["tolerance"], eighth["allowance"]) == (3, 9, 0, 0.1)
    assert eighth["floor"]
    assert eighth["n_tau"] == pytest.approx(3.4012, abs=1e-4)
    assert eighth["tau_max_ns"] == pytest.approx(3.2342, abs=1e-3)


def test_largest_figure_and_available_time(ten_bit):
    rule = settle.driver_rule(ten_bit, available_ns=8.0)
    print(f"largest {rule['largest']:.3f} tau at step {rule['largest_step']}, {rule['tau_max_ns']:.3f} ns in 8 ns")

    assert rule["largest_step"] == 8
    assert rule["largest"] == pytest.approx(math.log(30), abs=1e-12)
    assert rule["tau_max_ns"] == pytest.approx(8.0 / math.log(30), abs=1e-12)
    # The rule is stricter than the paper's everywhere that matters: its largest is above 2.08 tau
    assert rule["largest"] > settle.requirement(ten_bit)["largest"]


def test_floor_where_tolerance_leaves_less(ten_bit):
    steps = settle.driver_rule(ten_bit)["steps"]
    floors = [step["step"] for step in steps if step["floor"]]
    print(f"floor at steps {floors}; allowances {[step['allowance'] for step in steps]}")

    # q(k+1) = 0 for decisions 9, 10 and 11: steps 8, 9 and 10 get 0.1 LSB rather than -0.5 LSB
    assert floors == [8, 9, 10]
    for step in steps:
        if step["floor"]:
            assert step["tolerance"] - 0.5 < 0.1
            assert step["allowance"] == 0.1
            assert step["n_tau"] == pytest.approx(math.log(step["move"] / 0.1), abs=1e-12)
        else:
            assert step["allowance"] == step["tolerance"] - 0.5
    # q(k+1) = 2 leaves 1 - 0.5 = 0.5 LSB, above the floor: step 6 (C_6 = 11) needs ln 22
    assert steps[5]["allowance"] == 0.5 and not steps[5]["floor"]
    assert steps[5]["n_tau"] == pytest.approx(math.log(22), abs=1e-12)


def test_step_that_fits_needs_no_settling():
    data = {"weights": [1.0, 1.0, 1.0], "redundancy": [4.0, 8.0, 0.0]}

    step = settle.driver_rule(data)["steps"][0]
    print(f"C = 0.5 LSB against an allowance of {step['allowance']}: {step['n_tau']} tau, tau_max {step['tau_max_ns']}")

    assert step["n_tau"] == 0.0
    assert step["tau_max_ns"] == math.inf


def test_older_moves_by_hand(ten_bit):
    steps = settle.driver_rule(ten_bit, available_ns=11.0, period_ns=16.0)["steps"]
    n = [step["n_tau"] for step in steps]
    # Decision 3 sees the rest of step 1 after 11 + 16 ns: 256 e^-(n_1 (1 + 16/11))
    expected = 256 * math.exp(-n[0] * (1 + 16 / 11))
    print(f"older moves at decision 3: {steps[1]['older_lsb']:.4f} LSB, by hand {expected:.4f}")

    assert steps[0]["older_lsb"] == 0
    assert steps[1]["older_lsb"] == pytest.approx(expected, rel=1e-12)
    assert steps[1]["older_lsb"] == pytest.approx(0.3533, abs=1e-4)
    assert max(step["older_lsb"] for step in steps) < settle.COMPARATOR_LSB


def test_check_taus(ten_bit):
    limits = [step["tau_max_ns"] for step in settle.driver_rule(ten_bit)["steps"]]
    at_limit = settle.check_taus(ten_bit, limits)
    slow = settle.check_taus(ten_bit, 3.3)
    print(f"3.3 ns for every group: fails steps {[row['step'] for row in slow if not row['ok']]}")

    assert all(row["own_lsb"] == pytest.approx(row["allowance"], rel=1e-9) for row in at_limit)
    # 3.3 ns is just above step 8's limit of 3.23 ns
    assert [row["step"] for row in slow if not row["ok"]] == [8]


@pytest.mark.parametrize("call, words", [
    (lambda data: settle.driver_rule(data, available_ns=-1), "available_ns"),
    (lambda data: settle.driver_rule(data, period_ns=5.0), "shorter"),
    (lambda data: settle.check_taus(data, [1.0] * 3), "one per group"),
    (lambda data: settle.check_taus(data, -2.0), "positive"),
    (lambda data: settle.demo(data, decision=12), "does not exist"),
], ids=["negative time", "period below time", "tau count", "negative tau", "demo decision"])
def test_garbled_rule_options(ten_bit, call, words):
    with pytest.raises(InputError) as error:
        call(ten_bit)
    print(error.value)
    assert len(str(error.value).splitlines()) == 1
    assert words in str(error.value)


# Threshold error at one decision

@pytest.mark.parametrize("decision", [2, 5])
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_threshold_error_inside_tolerance_changes_no_code(ten_bit, clean, decision, sign):
    tolerance = ten_bit["redundancy"][decision - 1] / 2
    result = convert.linearity(convert.ideal(ten_bit, errors={decision: sign * (tolerance - 0.05)}))
    moved = np.abs(result.edges - clean.edges) / clean.lsb
    print(f"decision {decision}, {sign * (tolerance - 0.05):+.2f} LSB: edges move at most {moved.max():.1e} LSB, DNL {result.dnl_max:.1e}")

    assert moved.max() < 1e-6
    assert result.missing == []


@pytest.mark.parametrize("decision", [2, 5])
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("past", [0.05, 1.0])
def test_threshold_error_past_tolerance_is_a_dnl_error(ten_bit, decision, sign, past):
    tolerance = ten_bit["redundancy"][decision - 1] / 2
    result = convert.linearity(convert.ideal(ten_bit, errors={decision: sign * (tolerance + past)}))
    print(f"decision {decision}, {sign * (tolerance + past):+.2f} LSB: DNL {result.dnl_max:.3f} LSB, missing {result.missing}")

    # The excess over the tolerance comes out as DNL, and a whole LSB of it as missing codes
    assert result.dnl_max == pytest.approx(past, abs=1e-4)
    assert len(result.missing) == (0 if past < 1 else 2 if decision == 2 else 16)


def test_threshold_error_default_is_none(ten_bit):
    vin = np.linspace(-1.6, 1.6, 501)
    plain = convert.decisions(convert.ideal(ten_bit), vin)
    zero = convert.decisions(convert.ideal(ten_bit, errors={3: 0.0}, n_tau=math.inf), vin)
    assert np.array_equal(plain, zero)


# First-order settling

def test_settling_of_one_move_by_hand():
    """On the hand set, 0.7 LSB of input, decision 1 positive: the split move of group 1 (C_1 = 4 LSB)
    lowers the comparator's view by 4 LSB to -3.3 LSB, with 4 e^-n still missing at decision 2."""
    data = weightset.load(HAND)
    vin = 0.7 * 1.8 / data["total_lsb"]
    # With n = ln(4 / 3.5), 3.5 LSB of the move is missing and decision 2 sees -3.3 + 3.5 = +0.2 LSB
    slow = convert.decisions(convert.ideal(data, n_tau=[math.log(4 / 3.5) - 1e-9, 50, 50, 50]), vin)[0]
    fast = convert.decisions(convert.ideal(data, n_tau=[math.log(4 / 3.2) + 1e-9, 50, 50, 50]), vin)[0]
    settled = convert.decisions(convert.ideal(data), vin)[0]
    print(f"decisions: settled {settled.tolist()}, 3.5 LSB missing {slow.tolist()}, 3.2 LSB missing {fast.tolist()}")

    assert settled[:2].tolist() == [1, 0]
    assert slow[:2].tolist() == [1, 1]
    assert fast[:2].tolist() == [1, 0]


@pytest.mark.parametrize("options, words", [
    ({"n_tau": -2.0}, "positive"),
    ({"n_tau": [3.0] * 9}, "one per group"),
    ({"n_tau": [3.0] * 9 + [float("nan")]}, "group 10"),
    ({"errors": {12: 1.0}}, "does not exist"),
    ({"errors": {0: 1.0}}, "does not exist"),
    ({"errors": {2: "x"}}, "finite"),
    ({"errors": [2, 1.0]}, "table"),
    ({"period": 0.5}, "at least 1"),
], ids=["negative n_tau", "n_tau count", "nan n_tau", "decision 12", "decision 0", "error not a number",
        "errors not a table", "short period"])
def test_garbled_loop_options(ten_bit, options, words):
    with pytest.raises(InputError) as error:
        convert.ideal(ten_bit, **options)
    print(error.value)
    assert len(str(error.value).splitlines()) == 1
    assert words in str(error.value)


# The demonstration

@pytest.fixture(scope="module")
def demo(ten_bit):
    return settle.demo(ten_bit)


def test_demo_threshold_errors(demo):
    for row in demo["errors"]:
        print(row)
    assert demo["decision"] == 2 and demo["tolerance"] == 18
    for row in demo["errors"]:
        if row["inside"]:
            assert row["edges_moved"] == 0 and row["dnl_max"] < 1e-6 and row["missing"] == 0
        else:
            assert row["dnl_max"] == pytest.approx(abs(row["error"]) - 18, abs=1e-4)


def test_demo_settling_dnl(demo):
    paper, largest, own, pessimistic = demo["settling"]
    for row in demo["settling"]:
        print(f"{row['case']}: DNL {row['dnl_max']:.3f} LSB, missing {row['missing']}")

    # 2.08 tau leaves 256 e^-2.08 = 32 LSB at decision 2, which tolerates 18: review E1's 14 LSB of DNL
    assert paper["n_tau"] == pytest.approx(2.08, abs=0.005)
    assert paper["dnl_max"] > 0.5
    assert paper["dnl_max"] == pytest.approx(14, abs=0.5)
    assert paper["missing"]
    assert largest["dnl_max"] < 0.5 and largest["missing"] == 0
    assert own["dnl_max"] < 0.5 and own["missing"] == 0
    # With the rest decaying only t/tau per decision, the older moves take more than the comparator's share
    assert pessimistic["period"] == 1.0
    assert pessimistic["dnl_max"] > own["dnl_max"]


def test_settle_command_prints_the_rule_and_demo(tmp_path):
    path = tmp_path / "w10.json"
    written = subprocess.run([sys.executable, "-m", "cadris.cli", "weights", "--bits", "10", "--split-msbs", "2", "-o", str(path)],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert written.returncode == 0, written.stderr
    done = subprocess.run([sys.executable, "-m", "cadris.cli", "settle", str(path), "--demo"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    rows = re.findall(r"(?m)^\s+(\d+)\s+(\d+)\s+(\d+)\s+\S+\s+\S+?\*?\s+(\d+\.\d+)\s+(\d+\.\d+) ns\s+(\d+\.\d+)$", done.stdout)
    rule = settle.driver_rule(weightset.load(path))
    assert len(rows) == len(rule["steps"]) == 10
    for row, step in zip(rows, rule["steps"]):
        assert int(row[0]) == step["step"] and int(row[2]) == step["decision"]
        assert float(row[3]) == pytest.approx(step["n_tau"], abs=0.005)
        assert float(row[4]) == pytest.approx(step["tau_max_ns"], abs=0.005)
    assert "the rule needs 3.40 tau at most (step 8, tau_max 3.23 ns)" in done.stdout
    assert "the paper's rule 2.08 tau at most" in done.stdout
    dnl = re.search(r"paper's rule, 2\.08 tau for every group\s+(\d+\.\d+)", done.stdout)
    assert dnl and float(dnl.group(1)) > 0.5
    dnl = re.search(r"new rule, 3\.40 tau for every group\s+(\d+\.\d+)", done.stdout)
    assert dnl and float(dnl.group(1)) < 0.5
