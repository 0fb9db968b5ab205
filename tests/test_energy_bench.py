"""Energy testbench against a stub comparator"""

import re
import shutil
from pathlib import Path

import pytest

from benchlib import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUB = Path(__file__).resolve().parent / "cases" / "stub_energy_comparator.spice"

VDD = 1.8
CLOCK_CAP = 20e-15
TOLERANCE_FJ = 0.01

# Draw windows of the stub inside each phase (CLK high from 0.5 ns to 8.52 ns, low until 16.5 ns)
DECIDE_WINDOW = (2e-9, 4e-9)
RESET_WINDOW = (10e-9, 12e-9)

PHASE_FIGURES = ["e_decide_low_fj", "e_reset_low_fj", "e_decide_high_fj", "e_reset_high_fj"]
CLOCK_FIGURES = ["e_clk_low_fj", "e_clkb_low_fj", "e_clk_high_fj", "e_clkb_high_fj"]
SUPPLY_FIGURES = ["e_supply_low_fj", "e_supply_high_fj"]

# Each clock charges the stub's capacitor to VDD once per cycle
CLOCK_FJ = CLOCK_CAP * VDD**2 * 1e15


def window_split():
    text = (BENCHES / "cm_window.spice").read_text()
    ends = {name: float(value) for name, value in re.findall(r"(?m)^\.param\s+(cm_low|cm_high)\s*=\s*([-+.\deE]+)", text)}
    assert ends["cm_low"] < ends["cm_high"], f"cm_window.spice: window {ends} is empty"
    return (ends["cm_low"] + ends["cm_high"]) / 2


def current_for(energy_fj, window):
    """Current in A that draws energy_fj from VDD over the window."""
    return energy_fj * 1e-15 / VDD / (window[1] - window[0])


def stub_text(energies_fj, faults=None, decide_window=DECIDE_WINDOW, reset_window=RESET_WINDOW):
    """Stub netlist whose draw in each phase at each end is given in fJ, keyed as the deck's figures."""
    parameters = {
        "stub_split": f"{window_split():.6g}",
        "stub_clock_cap": f"{CLOCK_CAP:.6e}",
        "stub_decide_from": f"{decide_window[0]:.6e}",
        "stub_decide_to": f"{decide_window[1]:.6e}",
        "stub_reset_from": f"{reset_window[0]:.6e}",
        "stub_reset_to": f"{reset_window[1]:.6e}",
    }
    for end in ["low", "high"]:
        parameters[f"stub_decide_{end}"] = f"{current_for(energies_fj[f'e_decide_{end}_fj'], decide_window):.12e}"
        parameters[f"stub_reset_{end}"] = f"{current_for(energies_fj[f'e_reset_{end}_fj'], reset_window):.12e}"
        parameters[f"stub_fault_{end}"] = str((faults or {}).get(end, 0))
    text = STUB.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{STUB}: no single .param {name}"
    return text


def split(decide_low, reset_low, decide_high, reset_high):
    return dict(zip(PHASE_FIGURES, [decide_low, reset_low, decide_high, reset_high]))


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with the stub."""
    def run(energies_fj, window=True, **options):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(BENCHES / "energy.sp", tmp_path / "benches" / "energy.sp")
        if window:
            shutil.copy(BENCHES / "cm_window.spice", tmp_path / "benches" / "cm_window.spice")
        (tmp_path / "cells" / "comparator.spice").write_text(stub_text(energies_fj, **options))
        result = run_deck(tmp_path / "benches" / "energy.sp")
        print(f"energy: stub draws {energies_fj}, ngspice exit {result.returncode}, "
              f"e_fj {result.figure('e_fj')}, errors {result.errors}")
        return result
    return run


@pytest.mark.parametrize("energies, expected", [
    (split(90.0, 40.0, 30.0, 70.0), 130.0 + 2 * CLOCK_FJ),
    (split(30.0, 70.0, 90.0, 40.0), 130.0 + 2 * CLOCK_FJ),
    (split(20.0, 100.0, 60.0, 25.0), 120.0 + 2 * CLOCK_FJ),
    (split(60.0, 25.0, 20.0, 100.0), 120.0 + 2 * CLOCK_FJ),
], ids=["low end, decision larger", "high end, decision larger", "low end, reset larger", "high end, reset larger"])
def test_larger_end_is_reported(bench, energies, expected):
    result = bench(energies)

    assert result.figure("e_fj") == pytest.approx(expected, abs=TOLERANCE_FJ), result.output[-2000:]

    # Check each phase at each end against the stub's draw
    for name, energy in energies.items():
        assert result.figure(name) == pytest.approx(energy, abs=TOLERANCE_FJ), f"{name}: {result.values.get(name)}"


def test_clock_charge_is_counted(bench):
    result = bench(split(50.0, 50.0, 40.0, 40.0))

    # Check each clock's part, the supply's part and their sum
    for name in CLOCK_FIGURES:
        assert result.figure(name) == pytest.approx(CLOCK_FJ, abs=TOLERANCE_FJ), f"{name}: {result.values.get(name)}"
    assert result.figure("e_supply_low_fj") == pytest.approx(100.0, abs=TOLERANCE_FJ)
    assert result.figure("e_supply_high_fj") == pytest.approx(80.0, abs=TOLERANCE_FJ)
    assert result.figure("e_fj") == pytest.approx(100.0 + 2 * CLOCK_FJ, abs=TOLERANCE_FJ)


def test_clock_charge_alone_is_counted(bench):
    result = bench(split(0.0, 0.0, 0.0, 0.0))

    assert result.figure("e_fj") == pytest.approx(2 * CLOCK_FJ, abs=TOLERANCE_FJ), result.output[-2000:]


def test_draws_at_the_ends_of_each_phase_stay_in_their_phase(bench):
    # Draws end 20 ps before the CLK falling edge starts at 8.52 ns and before the next rising edge at 16.5 ns
    decide_window = (8.0e-9, 8.48e-9)
    reset_window = (16.0e-9, 16.46e-9)
    energies = split(35.0, 45.0, 25.0, 55.0)

    result = bench(energies, decide_window=decide_window, reset_window=reset_window)

    for name, energy in energies.items():
        assert result.figure(name) == pytest.approx(energy, abs=TOLERANCE_FJ), f"{name}: {result.values.get(name)}"
    assert result.figure("e_fj") == pytest.approx(80.0 + 2 * CLOCK_FJ, abs=TOLERANCE_FJ)


# Supply parts that bring the cycle to 150.4 fJ with the clocks' 129.6 fJ
@pytest.mark.parametrize("energies, end_past", [
    (split(10.6, 10.2, 5.0, 5.0), "low"),
    (split(5.0, 5.0, 10.6, 10.2), "high"),
], ids=["low end", "high end"])
def test_just_past_limit_is_reported(bench, energies, end_past):
    result = bench(energies)

    figure = result.figure("e_fj")
    assert figure is not None, result.output[-2000:]
    assert figure > 150
    assert figure == pytest.approx(150.4, abs=TOLERANCE_FJ)
    assert result.figure(f"e_supply_{end_past}_fj") + 2 * CLOCK_FJ == pytest.approx(figure, abs=TOLERANCE_FJ)


FAULTS = {1: "the wrong output falls", 2: "both outputs fall", 3: "neither output falls",
          4: "the output falls before the clock edge", 5: "the output stays low through reset"}


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("fault", sorted(FAULTS), ids=[FAULTS[fault] for fault in sorted(FAULTS)])
def test_bad_decision_gives_no_figure(bench, fault, end):
    result = bench(split(40.0, 30.0, 40.0, 30.0), faults={end: fault})

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    assert result.figure("e_fj") is None, f"e_fj = {result.values.get('e_fj')} when {FAULTS[fault]} at the {end} end"
    for name in PHASE_FIGURES + CLOCK_FIGURES + SUPPLY_FIGURES:
        assert result.figure(name) is None, f"{name} printed when {FAULTS[fault]} at the {end} end"


def test_missing_window_gives_no_figure(bench):
    result = bench(split(40.0, 30.0, 40.0, 30.0), window=False)

    assert result.errors, result.output[-2000:]
    assert result.figure("e_fj") is None
