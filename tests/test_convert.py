"""Conversion loop, decoder and linearity"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadris.study import convert, weights as weightset
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "w4_hand.json"
DECODER_FAULT = ROOT / "tests" / "faults" / "decoder_offset.patch"


@pytest.fixture(scope="module")
def hand():
    return weightset.load(HAND)


@pytest.fixture(scope="module")
def ten_bit():
    return weightset.weight_set(10, 2)


# Hand-worked 4-bit set

def test_hand_set_figures(hand):
    print(f"hand set: C_T {hand['total_lsb']}, weights {hand['weights']}, q {hand['redundancy']}")

    assert set(hand) == set(weightset.weight_set(4, 2))
    assert hand["total_units"] == hand["total_lsb"] == 9
    assert hand["decisions"] == 5
    assert hand["weights"] == [8, 4, 2, 2, 1]
    assert hand["redundancy"] == [2, 2, 2, 0, 0]
    assert hand["total_redundancy"] == 2
    assert hand["decoder_offset"] == 1
    assert hand["window_fraction"] == pytest.approx(16 / 18, abs=1e-6)
    assert convert.window(hand) == pytest.approx(1.6, abs=1e-5)


HAND_CODES = [
    (+0.3, [1, 0, 0, 0, 1], 8),
    (-0.3, [0, 1, 1, 1, 0], 7),
    (+3.7, [1, 0, 1, 1, 0], 11),
    (-4.2, [0, 0, 1, 1, 0], 3),
    (+6.5, [1, 1, 1, 0, 1], 14),
    (+8.5, [1, 1, 1, 1, 1], 15),
]


@pytest.mark.parametrize("lsb, expected, code", HAND_CODES, ids=[f"{case[0]:+.1f} LSB" for case in HAND_CODES])
def test_hand_decisions_and_code(hand, lsb, expected, code):
    array = convert.ideal(hand)
    vin = lsb * array.vref / hand["total_lsb"]

    found = convert.decisions(array, vin)[0].tolist()
    found_code = int(convert.codes(array, vin)[0])
    print(f"{lsb:+.1f} LSB ({vin:+.2f} V): decisions {found}, code {found_code}")

    assert found == expected
    assert found_code == code


def test_hand_codes_as_one_batch(hand):
    array = convert.ideal(hand)
    vin = np.array([case[0] for case in HAND_CODES]) * array.vref / hand["total_lsb"]

    found = convert.codes(array, vin).tolist()
    print(f"hand codes in one batch: {found}")

    assert found == [case[2] for case in HAND_CODES]


# Inconsistent weight set

INCONSISTENT = {
    "odd split group": ({"decoder_offset": 0, "weights": [8, 4, 2, 1, 1], "groups": [4, 3, 1, 1]}, "groups[1]"),
    "weights only": ({"weights": [8, 4, 2, 1, 1]}, "weights"),
    "offset only": ({"decoder_offset": 0}, "decoder_offset"),
}


@pytest.mark.parametrize("case", INCONSISTENT)
def test_loop_refuses_inconsistent_set(tmp_path, case):
    change, key = INCONSISTENT[case]
    data = json.loads(HAND.read_text()) | change
    path = tmp_path / "w4_inconsistent.json"
    path.write_text(json.dumps(data))

    # Loaded from its file, the set is refused with the file's name
    with pytest.raises(InputError) as error:
        convert.ideal(weightset.load(path))
    print(f"loaded from file: {error.value}")
    assert str(path) in str(error.value)

    # Handed to the loop directly, it is refused with the key at fault
    with pytest.raises(InputError) as error:
        convert.linearity(convert.ideal(data))
    print(f"handed to the loop: {error.value}")
    message = str(error.value)
    assert len(message.splitlines()) == 1
    assert key in message


# Ideal 10-bit array

@pytest.mark.parametrize("parasitic", [0.0, 100.0, 546.0])
def test_ideal_array_is_linear(ten_bit, parasitic):
    result = convert.linearity(convert.ideal(ten_bit, parasitic=parasitic))
    print(f"ideal 10-bit, parasitic {parasitic:g} units: DNL {result.dnl_max:.2e}, INL {result.inl_max:.2e} LSB, missing {len(result.missing)}")

    assert result.dnl.size == result.inl.size == 2 ** 10 - 2
    assert result.dnl_max <= 0.01
    assert result.inl_max <= 0.01
    assert result.missing == []


def test_offset_shifts_every_edge(ten_bit):
    lsb = 1.8 / ten_bit["total_lsb"]
    offset = 0.4 * lsb

    clean = convert.linearity(convert.ideal(ten_bit))
    shifted = convert.linearity(convert.ideal(ten_bit, offset=offset))
    moved = (shifted.edges - clean.edges) / lsb
    print(f"offset {offset * 1e3:.2f} mV: edges move {moved.min():+.4f} to {moved.max():+.4f} LSB, DNL {shifted.dnl_max:.2e} LSB")

    # Positive offset favours a positive decision, so every edge moves down
    assert np.all(np.abs(moved + 0.4) <= 0.01)
    assert shifted.dnl_max <= 0.01
    assert shifted.missing == []


# Decoder without its offset

FAULT_SCRIPT = """
import json
import cadris
from cadris.study import convert, weights
data = weights.weight_set(10, 2)
result = convert.linearity(convert.ideal(data))
print(json.dumps({"package": cadris.__file__, "missing": result.missing, "dnl_max": result.dnl_max,
                  "decoder_offset": data["decoder_offset"]}))
"""


def test_decoder_fault_misses_low_codes(tmp_path):
    assert DECODER_FAULT.is_file(), f"{DECODER_FAULT} is missing"

    # Patch a copy of the package
    shutil.copytree(ROOT / "cadris", tmp_path / "cadris", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(DECODER_FAULT)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # Run the loop on the copy
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", FAULT_SCRIPT], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout.splitlines()[-1])
    print(f"decoder without offset: {len(result['missing'])} missing codes, largest |DNL| {result['dnl_max']:.3f} LSB")

    assert Path(result["package"]).resolve().is_relative_to(tmp_path.resolve())
    # Work R/2 out from the groups: C_T = sum of groups + termination, R = 2 C_T - 2^N
    data = weightset.weight_set(10, 2)
    total = sum(data["groups"]) * data["unit_lsb"] + data["termination"] * data["unit_lsb"]
    half = (2 * total - 2 ** data["bits"]) // 2
    assert result["decoder_offset"] == half
    assert result["missing"] == list(range(half))
    assert math.isclose(result["dnl_max"], 1.0, abs_tol=0.01)
