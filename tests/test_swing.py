"""Common-mode trace, switching energy and the swing command"""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadris.study import convert, swing, weights as weightset

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "w4_swing_hand.json"
SIZES = ROOT / "cells" / "comparator.sizes.json"
HAND_PARASITIC = 2.0
TOLERANCE = 0.01


def cadris(*args, cwd=ROOT):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def hand():
    return weightset.load(HAND)


# Hand-worked case

def test_hand_levels(hand):
    found = swing.trace(hand, HAND_PARASITIC)
    print(f"hand case: levels {found.worst_levels}, excursion {found.excursion:.4f} at decision {found.worst_decision}")

    # Check every path, because equal parasitics give every path the same trace
    assert np.allclose(found.levels, [0.6, 0.6, 0.5, 0.45], rtol=TOLERANCE)
    assert found.excursion == pytest.approx(0.1, rel=TOLERANCE)
    assert found.worst_decision == 1
    assert found.distinct_levels() == pytest.approx([0.6, 0.5, 0.45], rel=TOLERANCE)


@pytest.mark.parametrize("scheme, set_up, decisions", [
    ("split", 3.85, 2.45),
    ("monotonic", 2.8, 2.1),
    ("partial", 4.0, 2.1),
])
def test_hand_energies(hand, scheme, set_up, decisions):
    found = swing.energies(hand, HAND_PARASITIC)[scheme]
    print(f"hand case, {scheme}: set-up {found[0]:.4f}, decisions {found[1]:.4f} C_u VREF^2")

    assert found[0] == pytest.approx(set_up, rel=TOLERANCE)
    assert found[1] == pytest.approx(decisions, rel=TOLERANCE)


def test_hand_unequal_parasitics(hand):
    found = swing.trace(hand, 2.0, 6.0)
    print(f"hand case, 2 and 6 units: excursion {found.excursion:.4f} on path {found.worst_path}")

    assert found.levels[0, 0] == pytest.approx((0.975 + 0.30357) / 2, rel=TOLERANCE)
    assert found.excursion == pytest.approx(0.6393 - 0.5, rel=TOLERANCE)


# Worst path, first or last

@pytest.mark.parametrize("parasitic_p, parasitic_n, path", [(2.0, 6.0, 0), (6.0, 2.0, 15), (0.0, 8.0, 0), (8.0, 0.0, 15)],
                         ids=["largest first, 2 and 6", "largest last, 6 and 2", "largest first, 0 and 8", "largest last, 8 and 0"])
def test_worst_path_in_both_orders(hand, parasitic_p, parasitic_n, path):
    found = swing.trace(hand, parasitic_p, parasitic_n)
    distance = np.abs(found.levels - 0.5)
    print(f"parasitics {parasitic_p} and {parasitic_n}: worst path {found.worst_path}, excursion {found.excursion:.4f}")

    assert found.worst_path == path
    assert found.excursion == pytest.approx(distance.max())
    assert distance[path].max() > np.delete(distance, path, axis=0).max()


def test_first_of_equal_paths_is_taken(hand):
    found = swing.trace(hand, HAND_PARASITIC)
    print(f"equal parasitics: worst path {found.worst_path}, decision {found.worst_decision}")

    assert (found.worst_path, found.worst_decision) == (0, 1)


# Agreement with the conversion loop

def test_trace_follows_the_loop():
    data = weightset.weight_set(10, 2)
    parasitic = 13.0
    array = convert.ideal(data, parasitic=parasitic, vref=1.0)
    vin = np.linspace(-0.9, 0.9, 41)
    decided = convert.decisions(array, vin).astype(bool)

    # Trace the loop's own decisions and compare the top plates with the loop's threshold moves
    conversion = swing.Conversion(swing.side(data, 2, parasitic), swing.side(data, 2, parasitic), vin)
    conversion.set_up()
    for step in range(data["decisions"]):
        difference = conversion.top("n") - conversion.top("p")
        assert np.array_equal(difference > 0, decided[:, step]), f"decision {step + 1} differs from the loop"
        if step < data["decisions"] - 1:
            conversion.decide(step, decided[:, step])
    print(f"10-bit set: {vin.size} inputs decide alike in the trace and the loop")


def test_split_counts_for_the_claim():
    data = weightset.weight_set(10, 2)
    excursions = [swing.trace(data, 0.0, split=split).excursion for split in range(6)]
    print(f"10-bit set, no parasitic: excursions by split count {[round(value, 4) for value in excursions]}")

    # Each monotonic unit but the termination lifts the common mode by 1 / (2 C_T)
    for split, excursion in enumerate(excursions):
        monotonic = sum(data["groups"][split:])
        assert excursion == pytest.approx((monotonic - data["termination"]) / (2 * data["total_units"]), rel=1e-9)
    assert swing.smallest_split(data, 0.0) == 4
    assert excursions[3] >= swing.PAPER_CLAIM > excursions[4]


# Window file

def test_window_text_round_trip():
    result = {"cm_low": 0.499105, "cm_high": 0.635965, "levels": [0.635965, 0.5, 0.499105]}
    text = swing.window_text(result, "cadris swing test.json")
    print(text)

    params = dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", text))
    assert float(params["cm_low"]) == 0.499105 and float(params["cm_high"]) == 0.635965
    assert int(params["cm_levels"]) == 3
    assert ".func cm_level(k) {k < 1.5 ? 0.635965 : k < 2.5 ? 0.500000 : 0.499105}" in text


# Command

def test_command_writes_result_and_window(tmp_path):
    weights = tmp_path / "w10.json"
    assert cadris("weights", "--bits", 10, "--split-msbs", 2, "-o", weights).returncode == 0

    done = cadris("swing", weights, "--window", tmp_path / "cm_window.spice")
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    result = json.loads((tmp_path / "w10.swing.json").read_text())
    assert f"from {swing.CAPS_FILE}" in done.stdout
    assert result["cm_low"] < 0.5 < result["cm_high"]
    assert result["excursion"] == pytest.approx(result["cm_high"] - 0.5)
    assert f"excursion: {result['excursion']:.4f} of VDD" in done.stdout
    assert "does not hold with 2 split groups; it would hold from 4 split groups" in done.stdout
    assert (tmp_path / "cm_window.spice").read_text() == swing.window_text(result, f"cadris swing {weights}")
    for scheme in ("split", "monotonic", "partial"):
        assert re.search(rf"(?m)^    {scheme}\s+\d+\.\d\s+\d+\.\d\s+\d+\.\d\s+{swing.PAPER_ENERGY[scheme]}$", done.stdout), scheme


# Default parasitic from the extracted array

def caps_file(folder, text):
    path = folder / swing.CAPS_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def hand_caps(parasitic_p=300.0, parasitic_n=340.0, weights=HAND, **changes):
    """Capacitance file of an array drawn from the given set, as cadris caps cdac writes it."""
    data = weightset.load(weights)
    record = {"unit_fF": data["unit"]["capacitance_fF"],
              "ports": {port: {"units": units} for port, units in swing.array_ports(data).items()},
              "tops": {"TOPP": {"parasitic_fF": parasitic_p}, "TOPN": {"parasitic_fF": parasitic_n}}}
    record |= changes
    return json.dumps(record)


def gate_and_routing():
    from cadris.comparator.schematic import load_sizes
    w, l, _ = load_sizes(SIZES)["Min1"]
    return w * l * swing.COX_FF_PER_UM2 + swing.ROUTING_ALLOWANCE_FF


@pytest.mark.parametrize("options, parasitic_p, parasitic_n", [((), 320.0, 320.0), (("--parasitic-n",), 300.0, 340.0)],
                         ids=["mean of the sides", "each side its own"])
def test_default_parasitic_from_the_array(tmp_path, options, parasitic_p, parasitic_n):
    caps_file(tmp_path, hand_caps())
    output = tmp_path / "out.json"

    done = cadris("swing", HAND, "--sizes", SIZES, "-o", output, *options, cwd=tmp_path)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    result = json.loads(output.read_text())
    extra = gate_and_routing()
    assert result["parasitic_fF"]["p"] == pytest.approx(parasitic_p + extra)
    assert result["parasitic_fF"]["n"] == pytest.approx(parasitic_n + extra)
    assert "array 300.0 fF on TOPP and 340.0 fF on TOPN" in done.stdout and "Min1 gate" in done.stdout


def test_given_topp_with_own_topn(tmp_path):
    caps_file(tmp_path, hand_caps())
    output = tmp_path / "out.json"

    done = cadris("swing", HAND, "--sizes", SIZES, "-o", output, "--parasitic", 10, "--parasitic-n", cwd=tmp_path)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    result = json.loads(output.read_text())
    assert result["parasitic_fF"] == pytest.approx({"p": 10.0, "n": 340.0 + gate_and_routing()})
    assert "(TOPP given)" in done.stdout


def test_given_parasitic_needs_no_array(tmp_path):
    done = cadris("swing", HAND, "--sizes", SIZES, "-o", tmp_path / "out.json", "--parasitic", 10, cwd=tmp_path)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert "(given)" in done.stdout


@pytest.mark.parametrize("text, key", [
    (None, "no such array capacitance file"),
    ('{"tops": {"TOPP": ', "not JSON"),
    (hand_caps(tops={"TOPP": {"parasitic_fF": 300.0}}), "tops.TOPN.parasitic_fF' is missing"),
    (hand_caps(parasitic_p=-1), "must be a number of at least 0"),
    (hand_caps(parasitic_p="300"), "must be a number of at least 0"),
    (hand_caps(unit_fF=None), "unit_fF = None"),
    (hand_caps(ports={}), "key 'ports' is missing"),
    (hand_caps(ports={"BPA1": {"units": "two"}}), "ports.BPA1.units = 'two'"),
], ids=["missing", "garbled", "side missing", "negative", "text", "no unit", "no ports", "garbled count"])
def test_bad_array_file_fails_with_one_line(tmp_path, text, key):
    if text is not None:
        caps_file(tmp_path, text)
    output, window = tmp_path / "out.json", tmp_path / "cm_window.spice"

    done = cadris("swing", HAND, "--sizes", SIZES, "-o", output, "--window", window, cwd=tmp_path)
    label = "missing" if text is None else "bad"
    print(f"swing with a {label} array file: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"cadris swing: {swing.CAPS_FILE}") and key in lines[0], done.stderr
    assert not output.exists() and not window.exists()


@pytest.mark.parametrize("change, reason", [
    ({"unit_fF": 4.0}, "its unit is 4 fF"),
    ({"ports": {"BPA1": {"units": 2}}}, "bottom-plate ports are not this set's"),
], ids=["other unit", "other groups"])
def test_other_sets_array_gives_no_parasitic(tmp_path, change, reason):
    caps_file(tmp_path, hand_caps(**change))
    output = tmp_path / "out.json"

    done = cadris("swing", HAND, "--sizes", SIZES, "-o", output, cwd=tmp_path)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert json.loads(output.read_text())["parasitic_fF"] == {"p": 0.0, "n": 0.0}
    assert "(no parasitic:" in done.stdout and reason in done.stdout


def test_one_unit_more_is_another_set(tmp_path):
    data = weightset.load(HAND)
    ports = {port: {"units": units} for port, units in swing.array_ports(data).items()}
    ports["BN2"]["units"] += 1
    caps_file(tmp_path, hand_caps(ports=ports))

    done = cadris("swing", HAND, "--sizes", SIZES, "-o", tmp_path / "out.json", cwd=tmp_path)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert "its BN2 has 3 units, this set 2" in done.stdout


def test_paper_set_gets_no_parasitic_by_default(tmp_path):
    weights = tmp_path / "paper.json"
    assert cadris("weights", "--paper", "-o", weights).returncode == 0

    done = cadris("swing", weights, "-o", tmp_path / "paper.swing.json")
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert "(no parasitic:" in done.stdout
    line = next(line for line in done.stdout.splitlines() if "beside the paper" in line)
    assert "excursion 0.1440 VREF" in line


def test_drawn_set_keeps_its_array_parasitic(tmp_path):
    weights = tmp_path / "w10.json"
    assert cadris("weights", "--bits", 10, "--split-msbs", 2, "-o", weights).returncode == 0

    done = cadris("swing", weights, "-o", tmp_path / "w10.swing.json")
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert f"from {swing.CAPS_FILE}" in done.stdout and "(no parasitic:" not in done.stdout
    result = json.loads((tmp_path / "w10.swing.json").read_text())
    assert result["parasitic_fF"]["p"] > 300


def test_paper_set_beside_its_claim(tmp_path):
    weights = tmp_path / "paper.json"
    assert cadris("weights", "--paper", "-o", weights).returncode == 0

    done = cadris("swing", weights, "--parasitic", 0)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if "beside the paper" in line)
    assert "excursion 0.1440 VREF, published below 0.0625 VREF" in line


def bad_weights(folder, fault):
    path = folder / "w4.json"
    data = json.loads(HAND.read_text())
    if fault == "missing":
        return path
    if fault == "garbled":
        path.write_text('{"bits": 4, "groups": [4, 2,, 1]')
        return path
    if fault == "inconsistent":
        data["weights"] = [8, 4, 2, 2]
    elif fault == "split past groups":
        data |= {"bits": 6, "split_msbs": 4, "total_redundancy": 2 * 8 - 64}
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("fault, key", [("missing", "no such weights file"), ("garbled", "not JSON"),
                                        ("inconsistent", "weights"), ("split past groups", "split_msbs = 4 exceeds the 3 groups")])
def test_bad_weights_fail_with_one_line(tmp_path, fault, key):
    path = bad_weights(tmp_path, fault)
    output, window = tmp_path / "out.json", tmp_path / "cm_window.spice"

    done = cadris("swing", path, "-o", output, "--window", window)
    print(f"swing with {fault}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"cadris swing: {path}") and key in lines[0], done.stderr
    assert not output.exists() and not window.exists()


@pytest.mark.parametrize("option, value", [("--parasitic", "-1"), ("--parasitic-n", "nan")])
def test_bad_parasitic_fails(tmp_path, option, value):
    output = tmp_path / "out.json"

    done = cadris("swing", HAND, "-o", output, option, value)
    print(f"swing {option} {value}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    assert option in done.stderr and len(done.stderr.splitlines()) == 1
    assert not output.exists()


def test_long_set_is_traced_on_a_ramp():
    data = weightset.weight_set(14, 2)
    found = swing.trace(data, 0.0)
    monotonic = sum(data["groups"][2:])
    print(f"14-bit set, {data['decisions']} decisions: {found.decisions.shape[0]} paths, excursion {found.excursion:.4f}")

    assert data["decisions"] > swing.EXHAUSTIVE_DECISIONS
    assert 1 < found.decisions.shape[0] <= swing.RAMP_POINTS
    assert found.excursion == pytest.approx((monotonic - data["termination"]) / (2 * data["total_units"]), rel=1e-9)
