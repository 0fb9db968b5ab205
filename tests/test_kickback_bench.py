"""Kickback testbench against a stub sar_core, and the common-mode kick by hand"""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from benchlib import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "kickback.sp"
STUB = Path(__file__).resolve().parent / "cases" / "stub_sar_core.spice"
TOLERANCE_MV = 0.003
UNIT_F = 10e-15
PARASITIC_F = 370e-15


def deck_time(name):
    found = re.search(rf"(?m)^\.param {name} = (\d+(?:\.\d+)?)n$", DECK.read_text())
    assert found, f"{DECK}: no .param {name} in ns"
    return float(found[1]) * 1e-9


def plate_units(side):
    """Units of the stub's array on one top plate."""
    return sum(int(units) for units in re.findall(rf"(?m)^C\w+ \w+ top{side} {{(\d+) \* stub_unit}}$", STUB.read_text()))


def stub_text(parameters):
    text = STUB.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{STUB}: no single .param {name}"
    return text


def coupling(step_mv, other_f=1e-15, side="p"):
    """Capacitor from a 1 V kick to one top plate that moves it by step_mv, when the other kick's
    capacitor on that plate is other_f."""
    rest = plate_units(side) * UNIT_F + PARASITIC_F + other_f
    ratio = abs(step_mv) * 1e-3
    return ratio * rest / (1 - ratio)


def kicks(first_mv, second_mv, second_at=5e-9):
    """Stub parameters for two kicks on TOPP alone, 1 ns and second_at after the clock edge. Both
    capacitors are sized together so each kick moves TOPP by its own figure."""
    first_f, second_f = 1e-15, 1e-15
    for _ in range(20):
        first_f, second_f = coupling(first_mv, second_f), coupling(second_mv, first_f)
    edge = deck_time("t_decide")
    return {"stub_t1": f"{edge + 1e-9:.6e}", "stub_a1": 1 if first_mv >= 0 else -1, "stub_c1p": f"{first_f:.6e}",
            "stub_c1n": "1e-18",
            "stub_t2": f"{edge + second_at:.6e}", "stub_a2": 1 if second_mv >= 0 else -1, "stub_c2p": f"{second_f:.6e}",
            "stub_c2n": "1e-18"}


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with a stub sar_core."""
    def run(parameters=None, netlist=True, text=None):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(DECK, tmp_path / "benches" / "kickback.sp")
        # Keep the stub's drivers fast, so a kick does not overshoot while they pull the bottom plates back
        fast = {f"stub_r_{name}": "1m" for name in re.findall(r"(?m)^\.param stub_r_(\w+) = ", STUB.read_text())}
        if netlist:
            (tmp_path / "cells" / "sar_core.spice").write_text(text or stub_text(fast | (parameters or {})))
        result = run_deck(tmp_path / "benches" / "kickback.sp")
        print(f"kickback: ngspice exit {result.returncode}, kick_mv {result.figure('kick_mv')}, "
              f"kick_cm_mv {result.figure('kick_cm_mv')}, kick_residue_mv {result.figure('kick_residue_mv')}, "
              f"errors {result.errors}")
        return result
    return run


def test_quiet_comparator_reads_no_kick(bench):
    result = bench()

    assert result.figure("kick_mv") == pytest.approx(0, abs=1e-4), result.output[-2000:]
    assert result.figure("kick_residue_mv") == pytest.approx(0, abs=1e-4)

    # Bottom-plate sampling inverts the 1 mV input and the parasitic scales it
    units = plate_units("p")
    scale = units * UNIT_F / (units * UNIT_F + PARASITIC_F + 2e-15)
    assert result.figure("sampled_mv") == pytest.approx(-scale, abs=1e-3)


@pytest.mark.parametrize("peak_mv", [0.49, 0.51], ids=["just inside", "just past"])
def test_peak_near_limit(bench, peak_mv):
    result = bench(kicks(peak_mv, -peak_mv))

    assert result.figure("kick_mv") == pytest.approx(peak_mv, abs=TOLERANCE_MV), result.output[-2000:]
    assert (result.figure("kick_mv") > 0.5) == (peak_mv > 0.5)

    # TOPP alone moves, so the common mode moves by half as much; the second kick takes it all back
    assert result.figure("kick_cm_mv") == pytest.approx(peak_mv / 2, abs=TOLERANCE_MV)
    assert result.figure("kick_residue_mv") == pytest.approx(0, abs=TOLERANCE_MV)
    assert result.figure("kick_reset_mv") == pytest.approx(0, abs=TOLERANCE_MV)


@pytest.mark.parametrize("first_mv, second_mv", [(0.30, -0.75), (-0.30, 0.75)], ids=["fall larger", "rise larger"])
def test_larger_excursion_is_taken(bench, first_mv, second_mv):
    result = bench(kicks(first_mv, second_mv))

    # The plates go to the first figure, then past the reference by 0.45 mV the other way, and stay
    assert result.figure("kick_mv") == pytest.approx(0.45, abs=TOLERANCE_MV), result.output[-2000:]
    assert result.figure("kick_residue_mv") == pytest.approx(0.45, abs=TOLERANCE_MV)
    assert result.figure("kick_cm_mv") == pytest.approx(0.225, abs=TOLERANCE_MV)


def test_reset_kick_is_kept_apart(bench):
    # A kick in the decision and a larger one in the reset, which leaves a residue
    result = bench(kicks(0.2, 0.4, second_at=9e-9))

    assert result.figure("kick_mv") == pytest.approx(0.2, abs=TOLERANCE_MV), result.output[-2000:]
    assert result.figure("kick_reset_mv") == pytest.approx(0.6, abs=TOLERANCE_MV)
    assert result.figure("kick_reset_cm_mv") == pytest.approx(0.3, abs=TOLERANCE_MV)
    assert result.figure("kick_residue_mv") == pytest.approx(0.6, abs=TOLERANCE_MV)


@pytest.mark.parametrize("decides, message", [(0, "neither output fell"), (2, "both outputs fell")])
def test_no_single_decision_gives_no_figure(bench, decides, message):
    result = bench(kicks(0.2, -0.2) | {"stub_decides": decides})

    assert result.figure("kick_mv") is None, f"kick_mv = {result.values.get('kick_mv')} with stub_decides = {decides}"
    assert message in result.output


def test_plates_held_at_vcm_give_no_figure(bench):
    result = bench(kicks(0.2, -0.2) | {"stub_opens": 0})

    assert result.figure("kick_mv") is None, f"kick_mv = {result.values.get('kick_mv')} with the top plates held"
    assert "they are not floating" in result.output


def test_missing_netlist_gives_no_figure(bench):
    result = bench(netlist=False)

    assert result.figure("kick_mv") is None
    assert result.errors or result.returncode != 0, result.output[-2000:]


def test_garbled_netlist_gives_no_figure(bench):
    text = stub_text({}).replace("+ CLK CLKB OUTP OUTN VDD VSS", "+ CLK CLKB OUTP OUTN VDD", 1)
    result = bench(text=text)

    assert result.figure("kick_mv") is None, result.output[-2000:]


# Hand figure of the common-mode kick at tt. The levels are the sign-off run's (the CI run of commit
# 566dbfc, kickback at tt): the plates' common mode at the clock edge, the first-stage tail before the
# edge and after its first drop, which comes before the drains fall. The top plate's capacitance is the
# settling bench's at tt, the array's switched capacitance over the sum of its transfers.
GATE_V = 1.130
TAIL_RESET_V = 0.782
TAIL_DROP_V = 0.35
PLATE_FF = 5716.0
MEASURED_CM_MV = 14.516
PAIR = ROOT / "cells" / "comparator.sizes.json"


def gate_charges(tmp_path, states):
    """Intrinsic gate charge (C) of one input device at each (drain, source) state, and its overlap
    capacitances (F), from the kit's model at tt."""
    device = json.loads(PAIR.read_text())["devices"]["Min1"]
    lines = ["* Gate charge of one input device",
             f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f"Vg g 0 {GATE_V}", "Vd d 0 0", "Vs s 0 0",
             f"XM1 d g s 0 sky130_fd_pr__nfet_01v8 L={device['l']} W={device['w']} nf={device['nf']}",
             ".control"]
    probe = "@m.xm1.msky130_fd_pr__nfet_01v8"
    for drain, source in states:
        lines += [f"alter vd dc = {drain}", f"alter vs dc = {source}", "op", f"print {probe}[qg]"]
    lines += [f"print {probe}[cgdo] {probe}[cgso]", ".endc", ".end"]
    deck = tmp_path / "charge.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = run_deck(deck)
    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    charges = [float(value) for value in re.findall(r"(?m)^@m\S*\[qg\] = (\S+)$", result.output)]
    overlap = {name: float(value) for name, value in re.findall(r"(?m)^@m\S*\[(cgdo|cgso)\] = (\S+)$", result.output)}
    assert len(charges) == len(states) and set(overlap) == {"cgdo", "cgso"}, result.output[-2000:]
    return charges, overlap


def test_hand_common_mode_kick(tmp_path):
    # The tail drops first, then the drains fall from VDD, then the tail's rest
    reset, dropped, drains_down, decided = (1.8, TAIL_RESET_V), (1.8, TAIL_DROP_V), (0, TAIL_DROP_V), (0, 0)
    (q_reset, q_dropped, q_down, q_decided), overlap = gate_charges(tmp_path, [reset, dropped, drains_down, decided])

    # The model's gate charge leaves out the overlaps, so they are added by hand
    drain_fc = (overlap["cgdo"] * 1.8 + q_down - q_dropped) * 1e15
    source_fc = (overlap["cgso"] * TAIL_RESET_V + q_dropped - q_reset + q_decided - q_down) * 1e15
    drain_mv = drain_fc / PLATE_FF * 1e3
    hand_mv = (drain_fc + source_fc) / PLATE_FF * 1e3
    print(f"kick by hand at tt: gate-drain {drain_fc:.1f} fC ({drain_fc / 1.8:.1f} fF over 1.8 V), "
          f"gate-source {source_fc:.1f} fC, on {PLATE_FF:g} fF: {drain_mv:.2f} mV from the drain, {hand_mv:.2f} mV "
          f"in all, against {MEASURED_CM_MV} mV measured")

    assert drain_mv < MEASURED_CM_MV
    assert hand_mv == pytest.approx(MEASURED_CM_MV, rel=0.15)
