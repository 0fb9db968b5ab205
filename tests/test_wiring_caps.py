"""Wiring capacitance per net"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wiring_caps  # noqa: E402

SMALL = Path(__file__).resolve().parent / "cases" / "wiring_small.spice"


def report(folder, total):
    path = folder / "report.json"
    path.write_text(json.dumps({"figures": {"cell.wiring_fF": total}}))
    return path


def test_nets_are_summed():
    per_net, total = wiring_caps.read(SMALL)
    print(f"wiring_caps test: {per_net}, total {total} fF")

    assert per_net == pytest.approx({"A": 3.5, "B": 1.75, "VSS": 2.25})
    assert total == pytest.approx(3.75)


@pytest.mark.parametrize("total, status", [(3.75, 0), (3.76, 0), (3.7639, 1), (3.7361, 1)],
                         ids=["equal", "at the tolerance", "just above", "just below"])
def test_total_against_report(tmp_path, total, status):
    done = wiring_caps.main([str(SMALL), "--nets", "A", "B", "--report", str(report(tmp_path, total)), "--cell", "cell"])
    print(f"wiring_caps test: report {total} fF, exit {done}")
    assert done == status


@pytest.mark.parametrize("text, message", [
    ("Cw0 A B 1.5x\n", "not a number"),
    ("Cw0 A B\n", "not understood"),
    ("* no capacitors\n", "no capacitor lines"),
], ids=["garbled value", "short line", "no capacitors"])
def test_bad_netlist_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)

    assert wiring_caps.main([str(path), "--nets", "A"]) == 2
    error = capsys.readouterr().err
    print(f"wiring_caps test: {error.strip()}")
    assert str(path) in error and message in error


def test_missing_inputs_fail(tmp_path, capsys):
    assert wiring_caps.main([str(tmp_path / "none.spice"), "--nets", "A"]) == 2
    assert "none.spice" in capsys.readouterr().err
    assert wiring_caps.main([str(SMALL), "--nets", "Z"]) == 2
    assert "net Z" in capsys.readouterr().err
    assert wiring_caps.main([str(SMALL), "--nets", "A", "--report", str(tmp_path / "none.json")]) == 2
    assert "none.json" in capsys.readouterr().err
    print("wiring_caps test: missing netlist, net and report refused")


def test_capacitors_are_written_as_an_estimate(tmp_path):
    out = tmp_path / "wiring.spice"

    assert wiring_caps.main([str(SMALL), "--nets", "A", "--write", str(out)]) == 0
    lines = out.read_text().splitlines()
    print(f"wiring_caps test: wrote {len(lines)} lines")

    assert lines[0].startswith("* Wiring capacitance")
    assert [line for line in lines if line.startswith("C")] == ["Cw0 A B 1.5e-15", "Cw1 A VSS 2f", "Cw2 B VSS 0.25e-15"]
