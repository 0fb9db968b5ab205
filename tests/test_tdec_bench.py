"""Decision-time testbench against a stub comparator"""

import re
import shutil
from pathlib import Path

import pytest

from benchlib import read_values, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUB = Path(__file__).resolve().parent / "cases" / "stub_comparator.spice"

# Crossings of VDD/2: CLK rises from 0.5 ns in 20 ps, and the stub ramps down in 20 ps from its start.
CLK_CROSSING = 0.5e-9 + 20e-12 / 2
RAMP_HALF = 20e-12 / 2
TOLERANCE_NS = 0.005

CASES = ["low_pos", "low_neg", "high_pos", "high_neg"]
CASE_LINE = re.compile(r"^tdec: upper end (\d), input sign (-?1), (\S+) ns$", re.MULTILINE)


def start_for(delay_ns):
    """Ramp start that puts the stub's falling output delay_ns after the CLK crossing."""
    return CLK_CROSSING + delay_ns * 1e-9 - RAMP_HALF


def window_split():
    text = (BENCHES / "cm_window.spice").read_text()
    ends = {name: float(value) for name, value in re.findall(r"(?m)^\.param\s+(cm_low|cm_high)\s*=\s*([-+.\deE]+)", text)}
    assert ends["cm_low"] < ends["cm_high"], f"cm_window.spice: window {ends} is empty"
    return (ends["cm_low"] + ends["cm_high"]) / 2


def stub_text(delays_ns, faults=None):
    parameters = {"stub_split": f"{window_split():.6g}"}
    for case in CASES:
        parameters[f"stub_ton_{case}"] = f"{start_for(delays_ns[case]):.6e}"
        parameters[f"stub_fault_{case}"] = str((faults or {}).get(case, 0))
    text = STUB.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{STUB}: no single .param {name}"
    return text


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with a stub comparator."""
    def run(delays_ns, faults=None, window=True):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(BENCHES / "tdec.sp", tmp_path / "benches" / "tdec.sp")
        if window:
            shutil.copy(BENCHES / "cm_window.spice", tmp_path / "benches" / "cm_window.spice")
        (tmp_path / "cells" / "comparator.spice").write_text(stub_text(delays_ns, faults))
        result = run_deck(tmp_path / "benches" / "tdec.sp")
        print(f"tdec: ngspice exit {result.returncode}, tdec_ns {result.figure('tdec_ns')}, errors {result.errors}")
        return result
    return run


def test_value_lines_are_read():
    values = read_values("tclk                =  5.100000e-10\ntdec_ns = 1.234e+00\ntdec: upper end 0, 1 ns\n")
    assert values == {"tclk": 5.1e-10, "tdec_ns": 1.234}


@pytest.mark.parametrize("worst_case", CASES)
def test_worst_of_four_is_reported(bench, worst_case):
    others = iter([1.1, 1.9, 2.6])
    delays = {case: 3.2 if case == worst_case else next(others) for case in CASES}

    result = bench(delays)

    assert result.figure("tdec_ns") == pytest.approx(3.2, abs=TOLERANCE_NS), result.output[-2000:]

    # Check the stub placed each delay in its own case
    reported = {("high" if end == "1" else "low") + ("_pos" if sign == "1" else "_neg"): float(delay)
                for end, sign, delay in CASE_LINE.findall(result.output)}
    assert reported == pytest.approx(delays, abs=TOLERANCE_NS)


@pytest.mark.parametrize("faulty", [CASES, ["high_pos"]], ids=["every case", "high end at +1 mV"])
def test_double_decision_gives_no_figure(bench, faulty):
    result = bench({case: 1.5 for case in CASES}, faults={case: 2 for case in faulty})

    assert result.figure("tdec_ns") is None, f"tdec_ns = {result.values.get('tdec_ns')} with both outputs low in {faulty}"


def test_wrong_output_gives_no_figure(bench):
    result = bench({case: 1.5 for case in CASES}, faults={"low_pos": 1, "high_pos": 1})

    assert result.figure("tdec_ns") is None, f"tdec_ns = {result.values.get('tdec_ns')} with OUTP low for +1 mV"


def test_missing_window_gives_no_figure(bench):
    result = bench({case: 1.5 for case in CASES}, window=False)

    assert result.errors, result.output[-2000:]
    assert result.figure("tdec_ns") is None


def test_just_past_limit_is_reported(bench):
    result = bench({"low_pos": 2.0, "low_neg": 3.1, "high_pos": 3.6, "high_neg": 4.05})

    figure = result.figure("tdec_ns")
    assert figure is not None, result.output[-2000:]
    assert figure > 4
    assert figure == pytest.approx(4.05, abs=TOLERANCE_NS)


# Stub outputs that fall at 0.2 ns, before the CLK edge at 0.51 ns
EARLY_NS = (0.2e-9 - CLK_CROSSING + RAMP_HALF) * 1e9


@pytest.mark.parametrize("early", [CASES, ["low_neg"]], ids=["every case", "low end at -1 mV"])
def test_fall_before_clock_gives_no_figure(bench, early):
    delays = {case: EARLY_NS if case in early else 1.5 for case in CASES}

    result = bench(delays)

    assert result.figure("tdec_ns") is None, f"tdec_ns = {result.values.get('tdec_ns')} with outputs falling at 0.2 ns in {early}"
    assert "an output fell before the clock edge" in result.output, result.output[-2000:]
