"""Settling requirement and the settle command"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.study import settle, weights as weightset

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "w4_hand.json"


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# One step by hand

def test_hand_first_step():
    result = settle.requirement(weightset.load(HAND))
    first = result["steps"][0]
    print(f"hand set, decision 1: {first['tau']:.4f} tau")

    assert first["decision"] == 1
    assert first["weight"] == 8 and first["redundancy"] == 2
    assert first["tau"] == pytest.approx(1.163, abs=0.001)
    assert first["tau"] == pytest.approx(math.log(3.2), abs=1e-12)


# Paper's figures

def test_paper_figures():
    data, _ = weightset.paper()
    nonbinary = settle.requirement(data)
    binary = settle.requirement(weightset.weight_set(11, 0, binary_set=True))
    print(f"paper set: non-binary {nonbinary['largest']:.2f} / {nonbinary['synchronous']:.1f} tau, "
          f"binary {binary['largest']:.2f} / {binary['synchronous']:.1f} tau")

    assert nonbinary["largest"] == pytest.approx(4.16, abs=0.06)
    assert nonbinary["synchronous"] == pytest.approx(45.8, abs=0.06)
    assert binary["largest"] == pytest.approx(7.62, abs=0.06)
    assert binary["synchronous"] == pytest.approx(76.2, abs=0.06)


# Largest step, first or last

BINARY_4 = {"bits": 4, "split_msbs": 0, "decisions": 4, "unit_lsb": 1, "groups": [4, 2, 1], "termination": 1,
            "total_units": 8, "total_lsb": 8, "weights": [8, 4, 2, 1], "redundancy": [0, 0, 0, 0],
            "total_redundancy": 0, "decoder_offset": 0, "window_fraction": 1.0, "kind": "binary", "radix": None}
REDUNDANT_4 = {"bits": 4, "split_msbs": 0, "decisions": 5, "unit_lsb": 1, "groups": [4, 2, 1, 1], "termination": 1,
               "total_units": 9, "total_lsb": 9, "weights": [8, 4, 2, 2, 1], "redundancy": [2, 2, 2, 0, 0],
               "total_redundancy": 2, "decoder_offset": 1, "window_fraction": 0.888889, "kind": "non-binary", "radix": None}


@pytest.mark.parametrize("data, decision, largest, steps", [
    (BINARY_4, 1, math.log(16), [math.log(16), math.log(8), math.log(4)]),
    (REDUNDANT_4, 4, math.log(4), [math.log(3.2), math.log(1.6), 0.0, math.log(4)]),
], ids=["largest first", "largest last"])
def test_largest_step(data, decision, largest, steps):
    weightset.check(data, "test set")

    result = settle.requirement(data)
    print(f"groups {data['groups']}: largest {result['largest']:.3f} tau at decision {result['largest_decision']}")

    assert [step["tau"] for step in result["steps"]] == pytest.approx(steps, abs=1e-9)
    assert result["largest_decision"] == decision
    assert result["largest"] == pytest.approx(largest, abs=1e-9)
    assert result["synchronous"] == pytest.approx(len(steps) * largest, abs=1e-9)
    assert result["asynchronous"] == pytest.approx(sum(steps), abs=1e-9)


# Step inside its own redundancy

@pytest.mark.parametrize("weight, expected", [
    (2.5 + 1e-6, math.log((2.5 + 1e-6) / 2.5)),
    (2.5, 0.0),
    (2.5 - 1e-6, 0.0),
    (2.0, 0.0),
], ids=["just above q + 1/2", "at q + 1/2", "just below q + 1/2", "well below"])
def test_step_inside_redundancy_needs_no_settling(weight, expected):
    data = {"weights": [weight, 1.0], "redundancy": [2.0, 0.0]}

    step = settle.requirement(data)["steps"][0]
    print(f"w = {weight!r}, q = 2: {step['tau']:.3e} tau")

    assert step["tau"] >= 0.0
    assert step["tau"] == pytest.approx(expected, abs=1e-12)


def test_hand_set_command_has_no_negative_step():
    done = cadris("settle", HAND)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    rows = re.findall(r"(?m)^\s+(\d+)\s+\d+\s+\d+\s+(-?\d+\.\d+)$", done.stdout)
    assert [int(decision) for decision, _ in rows] == [1, 2, 3, 4]
    assert float(rows[2][1]) == 0.0
    assert all(float(tau) >= 0 for _, tau in rows)
    total = math.log(3.2) + math.log(1.6) + math.log(4)
    assert f"asynchronous total {total:.1f} tau" in done.stdout


# Settle command

def test_settle_command_prints_both_tables(tmp_path):
    path = tmp_path / "ten.weights.json"
    written = cadris("weights", "--bits", 10, "--split-msbs", 2, "-o", path)
    assert written.returncode == 0, written.stderr

    done = cadris("settle", path, "--binary")
    print(f"settle --binary: exit {done.returncode}, {len(done.stdout.splitlines())} lines")

    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    headers = [index for index, line in enumerate(lines) if "settling (tau)" in line]
    assert len(headers) == 2, done.stdout
    assert "10-bit non-binary set, 11 decisions" in lines[headers[0] - 1]
    assert "10-bit binary set, 10 decisions" in lines[headers[1] - 1]

    # Count the rows of each table
    row = re.compile(r"^\s+\d+\s+\d+\s+\d+\s+-?\d+\.\d+$")
    assert sum(bool(row.match(line)) for line in lines[headers[0]:headers[1]]) == 10
    assert sum(bool(row.match(line)) for line in lines[headers[1]:]) == 9

    # Compare the summary lines with the requirement
    nonbinary = settle.requirement(weightset.load(path))
    binary = settle.requirement(weightset.weight_set(10, 0, binary_set=True))
    summaries = [line for line in lines if line.strip().startswith("largest")]
    assert len(summaries) == 2
    for line, result in zip(summaries, (nonbinary, binary)):
        assert f"largest {result['largest']:.2f} tau (decision {result['largest_decision']})" in line
        assert f"synchronous total {result['synchronous']:.1f} tau" in line
