"""Weight sets and the weights command"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.study import weights as weightset
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "w4_hand.json"


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def names_value(line, value):
    return re.search(rf"(?<![\d.-]){re.escape(str(value))}(?![\d.])", line) is not None


# Paper's 11-bit set

def test_paper_figures_rebuilt():
    data, rebuilt = weightset.paper()
    print(f"paper set: groups {data['groups'][:2]}, C_T {data['total_units']} units, R {data['total_redundancy']} LSB")

    assert rebuilt["first group (units)"] == 64
    assert rebuilt["second group (units)"] == 34
    assert rebuilt["redundancy between them (units)"] == 4
    assert rebuilt["redundancy at the MSB (LSB)"] == 160

    # Work C_T and R/2 out from the set's own groups
    total_units = sum(data["groups"]) + data["termination"]
    total_lsb = total_units * data["unit_lsb"]
    assert data["total_units"] == pytest.approx(total_units, abs=1e-9)
    assert data["decoder_offset"] == pytest.approx((2 * total_lsb - 2 ** 11) / 2, abs=1e-9)

    # The paper's decoder subtracts half its published 160 LSB of redundancy (Section III.2)
    assert data["decoder_offset"] == 160 / 2


def test_paper_command_prints_each_figure():
    done = cadris("weights", "--paper")
    print(f"weights --paper: exit {done.returncode}")

    assert done.returncode == 0, done.stderr
    published = {"first group (units)": 64, "second group (units)": 34,
                 "redundancy between them (units)": 4, "redundancy at the MSB (LSB)": 160}
    for name, value in published.items():
        rows = [line for line in done.stdout.splitlines() if line.strip().startswith(name)]
        assert len(rows) == 1, done.stdout
        assert rows[0].split()[-2:] == [str(value), str(value)], rows[0]
    assert "differs" not in done.stdout


# 10-bit set with two split groups

@pytest.fixture(scope="module")
def ten_bit():
    return weightset.weight_set(10, 2)


def test_ten_bit_redundancy_never_negative(ten_bit):
    print(f"10-bit redundancy: {ten_bit['redundancy']}")

    assert len(ten_bit["redundancy"]) == ten_bit["decisions"] == len(ten_bit["groups"]) + 1
    assert all(value >= 0 for value in ten_bit["redundancy"])


def test_ten_bit_groups(ten_bit):
    groups = ten_bit["groups"]
    print(f"10-bit groups: {groups}, termination {ten_bit['termination']}")

    assert all(upper <= 2 * lower for upper, lower in zip(groups, groups[1:]))
    assert groups[0] % 2 == 0 and groups[1] % 2 == 0
    assert groups[-1] == 1
    assert groups[0] == 2 ** 8


def test_ten_bit_totals(ten_bit):
    bits, total = ten_bit["bits"], ten_bit["total_lsb"]
    print(f"10-bit totals: C_T {total} LSB, R {ten_bit['total_redundancy']} LSB, offset {ten_bit['decoder_offset']} LSB")

    assert total == sum(ten_bit["groups"]) + ten_bit["termination"]
    assert ten_bit["total_redundancy"] == 2 * total - 2 ** bits
    assert ten_bit["decoder_offset"] == ten_bit["total_redundancy"] / 2
    assert ten_bit["window_fraction"] == pytest.approx(2 ** bits / (2 * total), abs=1e-6)


# Binary sets

@pytest.mark.parametrize("bits", [4, 10, 14])
def test_binary_set_has_no_redundancy(bits):
    data = weightset.weight_set(bits, 2, binary_set=True)
    print(f"{bits}-bit binary set: R {data['total_redundancy']}, largest q {max(data['redundancy'])}")

    assert data["kind"] == "binary"
    assert data["total_redundancy"] == 0
    assert data["decoder_offset"] == 0
    assert data["redundancy"] == [0] * data["decisions"]


# Range limits, at and just past each

@pytest.mark.parametrize("bits, split", [(4, 2), (14, 2), (10, 0), (10, 8), (4, 0), (14, 12)])
def test_size_at_limit_passes(bits, split):
    data = weightset.weight_set(bits, split)
    print(f"bits {bits}, split {split}: {data['decisions']} decisions, R {data['total_redundancy']} LSB")

    assert data["bits"] == bits and data["split_msbs"] == split
    assert all(group % 2 == 0 for group in data["groups"][:split])


@pytest.mark.parametrize("bits, split, value", [(3, 0, 3), (15, 2, 15), (10, 9, 9), (10, -1, -1), (4, 3, 3)])
def test_size_past_limit_fails(bits, split, value):
    with pytest.raises(InputError) as error:
        weightset.weight_set(bits, split)
    print(f"bits {bits}, split {split}: {error.value}")

    assert names_value(str(error.value), value)


@pytest.mark.parametrize("bits, split", [(4, 2), (14, 12), (10, 0)])
def test_command_at_limit_writes_file(tmp_path, bits, split):
    path = tmp_path / "set.weights.json"

    done = cadris("weights", "--bits", bits, "--split-msbs", split, "-o", path)
    print(f"weights --bits {bits} --split-msbs {split}: exit {done.returncode}")

    assert done.returncode == 0, done.stderr
    assert sorted(item.name for item in tmp_path.iterdir()) == [path.name]
    written = weightset.load(path)
    expected = weightset.weight_set(bits, split)
    assert {key: written[key] for key in expected if key != "source"} == {key: expected[key] for key in expected if key != "source"}


@pytest.mark.parametrize("bits, split, key, value", [
    (3, 0, "bits", 3),
    (15, 2, "bits", 15),
    (10, 9, "split-msbs", 9),
    (10, -1, "split-msbs", -1),
])
def test_command_past_limit_fails(tmp_path, bits, split, key, value):
    path = tmp_path / "set.weights.json"

    done = cadris("weights", "--bits", bits, "--split-msbs", split, "-o", path)
    print(f"weights --bits {bits} --split-msbs {split}: exit {done.returncode}, {done.stderr.strip()!r}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert key in lines[0] and names_value(lines[0], value), lines[0]
    assert sorted(item.name for item in tmp_path.iterdir()) == []


# Weights files at fault

def regroup(data, groups):
    """Hand edit of the groups alone, the way a user would spoil a file."""
    data["groups"] = groups
    return data


def drop(key):
    def edit(data):
        del data[key]
        return data
    return edit


def change(key, value):
    def edit(data):
        data[key] = value
        return data
    return edit


BAD_SETS = [
    ("negative redundancy", lambda data: regroup(data, [6, 2, 1, 1]), ["redundancy"]),
    ("odd split group", lambda data: regroup(data, [4, 3, 1, 1]), ["groups[1]", "3"]),
    ("bits below range", change("bits", 3), ["bits", "3"]),
    ("bits above range", change("bits", 15), ["bits", "15"]),
    ("split past range", change("split_msbs", 3), ["split", "3"]),
    ("bits as text", change("bits", "4"), ["bits"]),
    ("bits missing", drop("bits"), ["bits"]),
    ("groups missing", drop("groups"), ["groups"]),
    ("weights missing", drop("weights"), ["weights"]),
    ("redundancy missing", drop("redundancy"), ["redundancy"]),
    ("decoder offset missing", drop("decoder_offset"), ["decoder_offset"]),
    ("decisions missing", drop("decisions"), ["decisions"]),
    ("window fraction missing", drop("window_fraction"), ["window_fraction"]),
    ("weights off the groups", change("weights", [8, 4, 2, 1, 1]), ["weights"]),
    ("redundancy off the groups", change("redundancy", [2, 1, 0, 1, 0]), ["redundancy"]),
    ("decoder offset off the groups", change("decoder_offset", 0), ["decoder_offset"]),
    ("decisions off the weights", change("decisions", 4), ["decisions"]),
    ("window fraction off the groups", change("window_fraction", 1.0), ["window_fraction"]),
    ("total LSB off the groups", change("total_lsb", 8), ["total_lsb"]),
    ("not a table", lambda data: [data], []),
]


def bad_file(folder, case):
    name, edit, words = case
    path = folder / "bad.weights.json"
    path.write_text(json.dumps(edit(json.loads(HAND.read_text())), indent=2))
    return path, words


def test_hand_set_loads():
    data = weightset.load(HAND)
    print(f"hand set: groups {data['groups']}, weights {data['weights']}")

    assert data["weights"] == [8, 4, 2, 2, 1]


@pytest.mark.parametrize("case", BAD_SETS, ids=[case[0] for case in BAD_SETS])
def test_load_refuses_bad_set(tmp_path, case):
    path, words = bad_file(tmp_path, case)

    with pytest.raises(InputError) as error:
        weightset.load(path)
    message = str(error.value)
    print(f"{case[0]}: {message}")

    assert str(path) in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("case", BAD_SETS, ids=[case[0] for case in BAD_SETS])
def test_settle_refuses_bad_set(tmp_path, case):
    path, words = bad_file(tmp_path, case)

    done = cadris("settle", path)
    print(f"settle, {case[0]}: exit {done.returncode}, {done.stderr.strip()[-100:]!r}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert str(path) in lines[0]
    for word in words:
        assert word in lines[0]


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.weights.json"

    with pytest.raises(InputError) as error:
        weightset.load(path)
    done = cadris("settle", path)
    print(f"missing file: {error.value}; settle exit {done.returncode}")

    assert str(path) in str(error.value)
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and str(path) in done.stderr


@pytest.mark.parametrize("text", ['{"bits": 4, "groups": [4, 2,, 1]}', b'\xff\xfe{"bits": \x80'], ids=["garbled JSON", "garbled bytes"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.weights.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)

    with pytest.raises(InputError) as error:
        weightset.load(path)
    done = cadris("settle", path)
    print(f"garbled file: {error.value}; settle exit {done.returncode}")

    assert str(path) in str(error.value)
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and str(path) in done.stderr
