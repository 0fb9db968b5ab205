"""Noise testbench against a stub comparator"""

import math
import re
import shutil
from pathlib import Path

import pytest

from benchlib import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUB = Path(__file__).resolve().parent / "cases" / "stub_noise_comparator.spice"

VDD = 1.8
FOUR_KT = 4 * 1.380649e-23 * 300.15
LOWEST_HZ = 1e3
TOLERANCE = 1e-3

# CLK rises from 0.5 ns in 20 ps, so it crosses VDD/2 at 0.51 ns
CLK_CROSSING = 0.5e-9 + 20e-12 / 2

FIGURES = ["vn_first_mv", "vn_latch_mv", "vn_mv"]


def band(tint_ns):
    return 1 / (2 * tint_ns * 1e-9) - LOWEST_HZ


def resistance_for(noise_mv, tint_ns, gain=1.0):
    """Series resistor whose thermal noise over the band is noise_mv after division by gain."""
    return (noise_mv * 1e-3 * gain) ** 2 / (FOUR_KT * band(tint_ns))


def stub_text(first_mv, latch_mv, tint_ns=1.0, gain=12.0, **faults):
    parameters = {
        "stub_edge": f"{CLK_CROSSING:.6e}",
        "stub_tint": f"{tint_ns * 1e-9:.6e}",
        "stub_gain": f"{gain:.6g}",
        "stub_r_first": f"{resistance_for(first_mv, tint_ns):.9e}",
        "stub_r_latch": f"{resistance_for(latch_mv, tint_ns, gain):.9e}",
    }
    parameters.update({f"stub_{name}": f"{value:.9g}" for name, value in faults.items()})
    text = STUB.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{STUB}: no single .param {name}"
    return text


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with the stub."""
    def run(first_mv, latch_mv, window=True, **options):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(BENCHES / "noise.sp", tmp_path / "benches" / "noise.sp")
        if window:
            shutil.copy(BENCHES / "cm_window.spice", tmp_path / "benches" / "cm_window.spice")
        (tmp_path / "cells" / "comparator.spice").write_text(stub_text(first_mv, latch_mv, **options))
        result = run_deck(tmp_path / "benches" / "noise.sp")
        print(f"noise: stub {first_mv} mV and {latch_mv} mV, {options}, ngspice exit {result.returncode}, "
              + ", ".join(f"{name} {result.figure(name)}" for name in FIGURES) + f", errors {result.errors}")
        return result
    return run


@pytest.mark.parametrize("first_mv, latch_mv, tint_ns, gain", [
    (0.40, 0.10, 1.0, 12.0),
    (0.30, 0.25, 2.5, 6.0),
], ids=["short integration", "long integration, low gain"])
def test_figures_match_hand_values(bench, first_mv, latch_mv, tint_ns, gain):
    result = bench(first_mv, latch_mv, tint_ns=tint_ns, gain=gain)

    assert result.figure("tint_ns") == pytest.approx(tint_ns, rel=TOLERANCE), result.output[-2000:]
    assert result.figure("first_gain") == pytest.approx(gain, rel=TOLERANCE)
    assert result.figure("vn_first_mv") == pytest.approx(first_mv, rel=TOLERANCE)
    assert result.figure("vn_latch_mv") == pytest.approx(latch_mv, rel=TOLERANCE)
    assert result.figure("vn_mv") == pytest.approx(math.hypot(first_mv, latch_mv), rel=TOLERANCE)


@pytest.mark.parametrize("first_mv, latch_mv", [(0.45, 0.20), (0.20, 0.45)], ids=["first stage larger", "latch larger"])
def test_parts_add_in_rms(bench, first_mv, latch_mv):
    result = bench(first_mv, latch_mv)

    assert result.figure("vn_mv") == pytest.approx(math.hypot(0.45, 0.20), rel=TOLERANCE), result.output[-2000:]
    assert result.figure("vn_first_mv") == pytest.approx(first_mv, rel=TOLERANCE)
    assert result.figure("vn_latch_mv") == pytest.approx(latch_mv, rel=TOLERANCE)


def test_just_past_limit_is_reported(bench):
    latch_mv = math.sqrt(0.605**2 - 0.55**2)

    result = bench(0.55, latch_mv)

    figure = result.figure("vn_mv")
    assert figure is not None, result.output[-2000:]
    assert figure > 0.6
    assert figure == pytest.approx(0.605, rel=TOLERANCE)


@pytest.mark.parametrize("above_mv, found", [(0.8, True), (1.2, False), (180.0, False)],
                         ids=["0.8 mV above VDD/2", "1.2 mV above VDD/2", "never below 0.6 VDD"])
def test_static_case_must_reach_half_supply(bench, above_mv, found):
    result = bench(0.40, 0.10, floor=0.5 + above_mv * 1e-3 / VDD)

    if found:
        assert result.figure("vn_mv") == pytest.approx(math.hypot(0.40, 0.10), rel=TOLERANCE), result.output[-2000:]
    else:
        assert result.figure("vn_mv") is None, f"vn_mv = {result.values.get('vn_mv')} with fp and fn held {above_mv} mV above VDD/2"
        assert "no CLK level holds the integration nodes at VDD/2" in result.output, result.output[-2000:]


@pytest.mark.parametrize("split_mv, balanced", [(0.8, True), (1.2, False), (-1.2, False)],
                         ids=["0.8 mV apart", "1.2 mV apart", "-1.2 mV apart"])
def test_latch_must_be_balanced(bench, split_mv, balanced):
    result = bench(0.40, 0.10, latch_split=split_mv * 1e-3)

    if balanced:
        assert result.figure("vn_mv") == pytest.approx(math.hypot(0.40, 0.10), rel=TOLERANCE), result.output[-2000:]
    else:
        assert result.figure("vn_mv") is None, f"vn_mv = {result.values.get('vn_mv')} with the latch nodes {split_mv} mV apart"
        assert "latch not balanced" in result.output, result.output[-2000:]


def test_missing_window_gives_no_figure(bench):
    result = bench(0.40, 0.10, window=False)

    assert result.errors, result.output[-2000:]
    assert result.figure("vn_mv") is None


def test_inverted_first_stage_gives_no_figure(bench):
    result = bench(0.40, 0.10, gain=-12.0)

    assert result.figure("vn_mv") is None, f"vn_mv = {result.values.get('vn_mv')} with fp above fn at +1 mV"
    assert "no positive first-stage gain" in result.output, result.output[-2000:]


def test_nodes_that_never_fall_give_no_figure(bench):
    # At 20 ns the stub's fp and fn are still above VDD/2 when the 6 ns transient ends
    result = bench(0.40, 0.10, tint_ns=20.0)

    assert result.figure("vn_mv") is None, f"vn_mv = {result.values.get('vn_mv')} with no end of integration"
    assert "integration nodes never fall to VDD/2" in result.output, result.output[-2000:]
