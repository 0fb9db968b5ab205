"""Histogram of the linearity samples"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "linearity_plot.py"
HEAD = "row,where,value,unit,netlist\n"


def values_file(folder, dnl, inl, extra=""):
    lines = [HEAD, "dnl,tt,0.09,LSB,layout\n", "inl,tt,0.05,LSB,layout\n"]
    lines += [f"dnl_mismatch,tt sample {index},{value},LSB,layout\n" for index, value in enumerate(dnl, 1)]
    lines += [f"inl_mismatch,tt sample {index},{value},LSB,layout\n" for index, value in enumerate(inl, 1)]
    path = folder / "values.csv"
    path.write_text("".join(lines) + extra)
    return path


def plot(folder, values):
    done = subprocess.run([sys.executable, str(TOOL), "--values", str(values), "--out", str(folder / "plot.png")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("dnl, largest, sample", [([0.1, 0.51, 0.3], 0.51, 2), ([0.51, 0.3, 0.1], 0.51, 1), ([0.1, 0.3, 0.51], 0.51, 3)],
                         ids=["middle", "first", "last"])
def test_largest_and_share(tmp_path, dnl, largest, sample):
    done = plot(tmp_path, values_file(tmp_path, dnl, [0.2, 0.99, 1.01]))

    assert done.returncode == 0
    assert "dnl_mismatch, 3 samples" in done.stdout and f"largest {largest:.4f} LSB (sample {sample}), 66.7% within 0.5 LSB" in done.stdout
    assert "inl_mismatch, 3 samples" in done.stdout and "largest 1.0100 LSB (sample 3), 66.7% within 1 LSB" in done.stdout
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_value_at_the_limit_is_within(tmp_path):
    done = plot(tmp_path, values_file(tmp_path, [0.5, 0.2], [1.0, 0.2]))

    assert done.returncode == 0
    assert "100.0% within 0.5 LSB" in done.stdout and "100.0% within 1 LSB" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("missing", "no such values file"),
    ("garbled value", "dnl_mismatch = '0.2x' is not a number"),
    ("no samples", "0 samples of row dnl_mismatch"),
    ("different samples", "hold different samples"),
    ("not a sample", "is not a mismatch sample"),
])
def test_bad_values_fail(tmp_path, case, message):
    path = tmp_path / "values.csv"
    if case == "garbled value":
        path = values_file(tmp_path, ["0.1", "0.2x"], [0.1, 0.2])
    elif case == "no samples":
        path = values_file(tmp_path, [], [0.1, 0.2])
    elif case == "different samples":
        path = values_file(tmp_path, [0.1, 0.2, 0.3], [0.1, 0.2])
    elif case == "not a sample":
        path = values_file(tmp_path, [0.1, 0.2], [0.1, 0.2], extra="dnl_mismatch,tt,0.3,LSB,layout\n")

    done = plot(tmp_path, path)

    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and message in done.stderr
    assert not (tmp_path / "plot.png").exists()
