"""Proofs of the sizing tool against a sign-off run"""

import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = CASES / "proofs_report.json"
VALUES = CASES / "proofs_values.csv"
KEYS = ("offset_sigma_mv", "shift_rms_mv", "noise_mv")


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def measured():
    """The three figures of the fixed run, read here without the command's own reader."""
    sigma = json.loads(REPORT.read_text())["figures"]["spec.offset_sigma"]
    with VALUES.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    shifts = [float(row["value"]) for row in rows if row["row"] == "cm_shift" and row["where"].startswith("tt sample ")]
    noise = [float(row["value"]) for row in rows if row["row"] == "noise" and row["where"] == "tt"]
    assert len(shifts) == 40 and len(noise) == 1
    return {"offset_sigma_mv": sigma, "shift_rms_mv": math.sqrt(sum(x * x for x in shifts) / 40), "noise_mv": noise[0]}


def sizes(folder, predictions):
    path = folder / "comparator.sizes.json"
    path.write_text(json.dumps({"cell": "comparator", "devices": {}, "predictions": predictions}, indent=2))
    return path


def run(sizes_path, report=REPORT, values=VALUES, *extra):
    return cadris("prove", "--sizes", sizes_path, "--report", report, "--values", values, *extra)


def table_rows(stdout):
    return {cells[0]: cells for cells in (line.strip("| ").split(" | ") for line in stdout.splitlines())
            if cells[0] in KEYS}


# Exact predictions

def test_exact_predictions_pass(tmp_path):
    truth = measured()
    done = run(sizes(tmp_path, truth))
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    rows = table_rows(done.stdout)
    assert sorted(rows) == sorted(KEYS)
    for key in KEYS:
        assert float(rows[key][2]) == pytest.approx(truth[key], abs=1e-4)
        assert rows[key][3:] == ["+0.00 %", "30 %", "pass"]


def test_rms_is_of_squares(tmp_path):
    # Signed shifts of -0.3 and +0.4 mV have an rms of 0.35355 mV, a mean of 0.05 mV and a mean magnitude of 0.35 mV
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"cm_shift,tt sample {sample},{-0.3 if sample % 2 else 0.4},mV,layout" for sample in range(1, 41)]
    lines += ["noise,tt,0.5,mV,layout"]
    values.write_text("\n".join(lines) + "\n")
    truth = measured() | {"shift_rms_mv": 0.35355}

    done = run(sizes(tmp_path, truth), REPORT, values)
    print(done.stdout)

    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout)["shift_rms_mv"][2] == "0.3536"


# Each figure on both sides of the limit

@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor, status", [(1.301, 1), (0.699, 1), (1.299, 0), (0.701, 0)],
                         ids=["just above +30 %", "just below -30 %", "inside +30 %", "inside -30 %"])
def test_limit_on_each_side(tmp_path, key, factor, status):
    truth = measured()
    predictions = truth | {key: truth[key] * factor}

    done = run(sizes(tmp_path, predictions))
    print(f"prove with {key} at {factor} x measured: exit {done.returncode}")
    print(done.stdout + done.stderr)

    assert done.returncode == status, done.stderr
    rows = table_rows(done.stdout)
    assert rows[key][5] == ("fail" if status else "pass")
    assert all(rows[other][5] == "pass" for other in KEYS if other != key)
    if status:
        lines = done.stderr.splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"cadris prove: {key} ") and "beyond 30 %" in lines[0], done.stderr
    else:
        assert done.stderr == ""


def test_every_failure_has_its_line(tmp_path):
    truth = measured()
    done = run(sizes(tmp_path, {key: value * 2 for key, value in truth.items()}))
    print(done.stdout + done.stderr)

    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert [line.split()[2] for line in lines] == list(KEYS)


def test_limit_option(tmp_path):
    truth = measured()
    predictions = truth | {"noise_mv": truth["noise_mv"] * 1.15}

    loose = run(sizes(tmp_path, predictions))
    tight = run(sizes(tmp_path, predictions), REPORT, VALUES, "--limit", "0.1")
    print(f"prove at +15 %: exit {loose.returncode} with the default limit, {tight.returncode} with --limit 0.1")

    assert loose.returncode == 0 and tight.returncode == 1
    assert table_rows(tight.stdout)["noise_mv"][4] == "10 %"


# Bad inputs

def values_with(folder, drop=None, add=(), replace=None):
    lines = VALUES.read_bytes().decode().split("\r\n")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    lines[1:1] = list(add)
    path = folder / "values.csv"
    path.write_bytes("\r\n".join(lines).encode())
    return path


def report_with(folder, change):
    data = json.loads(REPORT.read_text())
    change(data)
    path = folder / "report.json"
    path.write_text(json.dumps(data))
    return path


def bad_case(folder, fault):
    """Sizes, report and values with one fault, the file to be named and a word of the key."""
    good = sizes(folder, measured())
    report, values = REPORT, VALUES
    if fault == "no sizes file":
        good = folder / "none.sizes.json"
        return (good, report, values), good, "no such sizes file"
    if fault == "no report":
        report = folder / "none.json"
        return (good, report, values), report, "no such report"
    if fault == "no values file":
        values = folder / "none.csv"
        return (good, report, values), values, "no such values file"
    if fault == "no section figures":
        report = report_with(folder, lambda data: data.pop("figures"))
        return (good, report, values), report, "no section figures"
    if fault == "no figure":
        report = report_with(folder, lambda data: data["figures"].pop("spec.offset_sigma"))
        return (good, report, values), report, "no figure spec.offset_sigma"
    if fault == "garbled figure":
        report = report_with(folder, lambda data: data["figures"].update({"spec.offset_sigma": "1.84x"}))
        return (good, report, values), report, "figures.spec.offset_sigma = '1.84x' is not a number"
    if fault == "report not JSON":
        report = folder / "report.json"
        report.write_text(REPORT.read_text()[:-20])
        return (good, report, values), report, "not JSON"
    if fault == "no sample row":
        values = values_with(folder, drop="cm_shift,tt sample 17,")
        return (good, report, values), values, "no row cm_shift at tt sample 17"
    if fault == "no noise row":
        values = values_with(folder, drop="noise,tt,")
        return (good, report, values), values, "no row noise at tt"
    if fault == "duplicated sample":
        values = values_with(folder, add=["cm_shift,tt sample 5,0.125,mV,layout"])
        return (good, report, values), values, "cm_shift at tt sample 5 is duplicated"
    if fault == "duplicated noise":
        values = values_with(folder, add=["noise,tt,0.5,mV,layout"])
        return (good, report, values), values, "noise at tt is duplicated"
    if fault == "sample 41":
        values = values_with(folder, add=["cm_shift,tt sample 41,0.125,mV,layout"])
        return (good, report, values), values, "tt sample 41 is outside samples 1 to 40"
    if fault == "garbled sample":
        values = values_with(folder, replace=("cm_shift,tt sample 9,", "cm_shift,tt sample 9,0.1.875,mV,layout"))
        return (good, report, values), values, "cm_shift at tt sample 9 = '0.1.875' is not a number"
    if fault == "garbled noise":
        values = values_with(folder, replace=("noise,tt,", "noise,tt,nan,mV,layout"))
        return (good, report, values), values, "noise at tt = 'nan' is not a number"
    if fault == "noise in volts":
        values = values_with(folder, replace=("noise,tt,", "noise,tt,0.0005,V,layout"))
        return (good, report, values), values, "noise at tt is in 'V', not mV"
    if fault == "no value column":
        values = folder / "values.csv"
        values.write_text("row,where,unit\ncm_shift,tt sample 1,mV\n")
        return (good, report, values), values, "no column value"
    if fault == "zero shifts":
        values = folder / "values.csv"
        lines = ["row,where,value,unit,netlist"] + [f"cm_shift,tt sample {sample},0.0,mV,layout" for sample in range(1, 41)]
        values.write_text("\n".join(lines + ["noise,tt,0.5,mV,layout"]) + "\n")
        return (good, report, values), values, "every cm_shift at tt is 0"
    if fault == "no table predictions":
        good.write_text(json.dumps({"cell": "comparator", "devices": {}}))
        return (good, report, values), good, "no table predictions"
    if fault.startswith("no prediction "):
        key = fault.removeprefix("no prediction ")
        truth = measured()
        truth.pop(key)
        return (sizes(folder, truth), report, values), good, f"no prediction {key}"
    if fault == "garbled prediction":
        return (sizes(folder, measured() | {"shift_rms_mv": "0.3x"}), report, values), good, "predictions.shift_rms_mv = '0.3x'"
    if fault == "negative prediction":
        return (sizes(folder, measured() | {"noise_mv": -0.5}), report, values), good, "predictions.noise_mv = -0.5 is not a positive"
    raise ValueError(fault)


FAULTS = ["no sizes file", "no report", "no values file", "no section figures", "no figure", "garbled figure",
          "report not JSON", "no sample row", "no noise row", "duplicated sample", "duplicated noise", "sample 41",
          "garbled sample", "garbled noise", "noise in volts", "no value column", "zero shifts", "no table predictions",
          *(f"no prediction {key}" for key in KEYS), "garbled prediction", "negative prediction"]


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_fails_with_one_line(tmp_path, fault):
    paths, named, key = bad_case(tmp_path, fault)

    done = run(*paths)
    print(f"prove with {fault}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"cadris prove: {named}") and key in lines[0], done.stderr
    assert "pass" not in done.stdout


@pytest.mark.parametrize("limit", ["0", "-0.3", "nan", "thirty"])
def test_bad_limit_fails(tmp_path, limit):
    done = run(sizes(tmp_path, measured()), REPORT, VALUES, "--limit", limit)
    print(f"prove --limit {limit}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    assert "--limit" in done.stderr and len(done.stderr.splitlines()) == 1
    assert "pass" not in done.stdout
