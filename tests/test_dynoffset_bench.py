"""Dynamic-offset testbench against a stub comparator"""

import math
import re
import shutil
from pathlib import Path

import pytest

from benchlib import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUB = Path(__file__).resolve().parent / "cases" / "stub_level_comparator.spice"
BAND_STUB = Path(__file__).resolve().parent / "cases" / "stub_level_band_comparator.spice"

# Every level ends on a 0.0625 mV step and reports its middle. The stub's ideal comparison adds next to nothing.
RESOLUTION_MV = 128 / 2**11
MARGIN_MV = 0.005
FIRST_RANGE_MV = 64
FIRST_HALVINGS = 11
BRACKET_MV = 4
BRACKET_HALVINGS = 7

TRIP_LINE = re.compile(r"^dynoffset: level (\d+) \(fraction (\S+)\), trip point (\S+) V$", re.MULTILINE)
LEVEL_LINE = re.compile(r"^level (\d+) (\S+)$", re.MULTILINE)

# Evaluate the window's own level function in ngspice, whatever form cadris swing gives it
LEVELS_DECK = """* Levels of the common-mode window
.include cm_window.spice
.param index = 1
Vcount count 0 {cm_levels}
Vlevel level 0 {cm_level(index)}
Rcount count 0 1k
Rlevel level 0 1k
.control
* Create the loop's vectors before the first analysis, so later plots see them
let levels = 0
let k = 1
op
let levels = v(count)
while k <= levels
  alterparam index = $&k
  reset
  op
  let fraction = v(level)
  echo "level $&k $&fraction"
  let k = k + 1
end
.endc
.end
"""


def window_text(levels):
    """A window in the form that cadris swing writes, with the given levels in decision order."""
    branches = " : ".join(f"k < {index + 1.5} ? {fraction:.6g}" for index, fraction in enumerate(levels[:-1]))
    function = f"{branches} : {levels[-1]:.6g}" if branches else f"{levels[-1]:.6g}"
    return (
        "* Common-mode window of the comparator, as fractions of VDD\n"
        f".param cm_low = {min(levels):.6g}\n"
        f".param cm_high = {max(levels):.6g}\n"
        f".param cm_levels = {len(levels)}\n"
        f".func cm_level(k) {{{function}}}\n"
    )


def window_levels(window, folder):
    """The levels of a window file, read back through ngspice."""
    folder.mkdir()
    shutil.copy(window, folder / "cm_window.spice")
    (folder / "levels.sp").write_text(LEVELS_DECK)
    result = run_deck(folder / "levels.sp")
    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    found = [(int(index), float(fraction)) for index, fraction in LEVEL_LINE.findall(result.output)]
    assert [index for index, _ in found] == list(range(1, len(found) + 1)) and found, f"{window}: levels {found}"
    levels = [fraction for _, fraction in found]

    # Check the levels lie far enough apart for the stub to tell them apart
    ordered = sorted(levels)
    gaps = [upper - lower for lower, upper in zip(ordered, ordered[1:])]
    assert not gaps or min(gaps) > 1e-4, f"{window}: levels {levels} lie too close for the stub"
    return levels


def window_levels_of_text(text, tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    (folder / "cm_window.spice").write_text(text)
    return window_levels(folder / "cm_window.spice", folder / "levels")


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    found = window_levels(BENCHES / "cm_window.spice", tmp_path_factory.mktemp("window") / "levels")
    assert len(found) >= 3, f"cm_window.spice: {len(found)} levels, too few for an interior level"
    print(f"dynoffset: cm_window.spice holds {len(found)} levels {found}")
    return found


def trip_function(levels, trips_mv):
    """The stub's trip point at a common mode: each level's own, switched halfway between levels."""
    order = sorted(range(len(levels)), key=lambda index: levels[index], reverse=True)
    expression = f"{trips_mv[order[-1]] * 1e-3:.9g}"
    for upper, lower in reversed(list(zip(order, order[1:]))):
        split = (levels[upper] + levels[lower]) / 2
        expression = f"(fraction > {split:.9g} ? {trips_mv[upper] * 1e-3:.9g} : {expression})"
    return f".func stub_trip(fraction) {{{expression}}}"


def stub_text(levels, trips_mv, fault=0, fault_level=None, fault_from_mv=-1000, fault_to_mv=1000, fall_at_ns=1.0, band_uv=None):
    """The level stub, or with band_uv the stub with an undecided band of that half-width about every trip point."""
    ordered = sorted(levels)
    half_gap = min((upper - lower for lower, upper in zip(ordered, ordered[1:])), default=0.1) / 2
    cm_from, cm_to = (0, 1) if fault_level is None else (levels[fault_level] - half_gap, levels[fault_level] + half_gap)
    parameters = {
        "stub_fault": str(fault),
        "stub_fault_cm_from": f"{cm_from:.9g}",
        "stub_fault_cm_to": f"{cm_to:.9g}",
        "stub_fault_from": f"{fault_from_mv * 1e-3:.9g}",
        "stub_fault_to": f"{fault_to_mv * 1e-3:.9g}",
        "stub_fall_at": f"{fall_at_ns:g}n",
    }
    stub = STUB
    if band_uv is not None:
        stub = BAND_STUB
        parameters["stub_band"] = f"{band_uv * 1e-6:.9g}"
    text = stub.read_text()
    text, count = re.subn(r"(?m)^\.func stub_trip\(fraction\) .*$", trip_function(levels, trips_mv), text)
    assert count == 1, f"{stub}: no single .func stub_trip"
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{stub}: no single .param {name}"
    return text


def bisection(trip_mv, low_mv, high_mv, halvings):
    """Probe inputs of one search against an ideal trip point, and the final step's lower end."""
    inputs = []
    for _ in range(halvings):
        vin = (low_mv + high_mv) / 2
        inputs.append(vin)
        if vin > trip_mv:
            high_mv = vin
        else:
            low_mv = vin
    return inputs, low_mv


def search_inputs(trips_mv, level):
    """Probe inputs in mV at one level (0 is the first), as the deck brackets them."""
    inputs, first_low = bisection(trips_mv[0], -FIRST_RANGE_MV, FIRST_RANGE_MV, FIRST_HALVINGS)
    if level == 0:
        return inputs
    inputs, _ = bisection(trips_mv[level], first_low - BRACKET_MV, first_low + BRACKET_MV, BRACKET_HALVINGS)
    return inputs


def trip_points(output):
    """Echoed (fraction, trip point in mV) of each level, in order."""
    found = [(int(index), float(fraction), float(trip) * 1e3) for index, fraction, trip in TRIP_LINE.findall(output)]
    assert [index for index, _, _ in found] == list(range(1, len(found) + 1)), f"levels echoed out of order: {found}"
    return [(fraction, trip) for _, fraction, trip in found]


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with the stub."""
    def run(levels, trips_mv, window=None, **faults):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(BENCHES / "dynoffset.sp", tmp_path / "benches" / "dynoffset.sp")
        if window is None:
            shutil.copy(BENCHES / "cm_window.spice", tmp_path / "benches" / "cm_window.spice")
        elif window:
            (tmp_path / "benches" / "cm_window.spice").write_text(window)
        (tmp_path / "cells" / "comparator.spice").write_text(stub_text(levels, trips_mv, **faults))
        result = run_deck(tmp_path / "benches" / "dynoffset.sp")
        echoed = [round(trip, 4) for _, trip in trip_points(result.output)]
        print(f"dynoffset: stub trips {[round(trip, 4) for trip in trips_mv]} mV, faults {faults}, "
              f"ngspice exit {result.returncode}, shift_mv {result.figure('shift_mv')}, echoed {echoed}, errors {result.errors}")
        return result
    return run


def check_recovered(result, levels, trips_mv):
    shift = result.figure("shift_mv")
    assert shift is not None, result.output[-2000:]
    assert shift == pytest.approx(max(trips_mv) - min(trips_mv), abs=RESOLUTION_MV + MARGIN_MV)
    assert shift >= 0

    # Check each level found its own trip point at its own common mode
    echoed = trip_points(result.output)
    assert [fraction for fraction, _ in echoed] == pytest.approx(levels, abs=1e-6)
    assert [trip for _, trip in echoed] == pytest.approx(trips_mv, abs=RESOLUTION_MV / 2 + MARGIN_MV)
    return shift


def base_trips(count):
    """Unequal trip points within 0.43 mV of each other."""
    return [0.213 + 0.071 * ((5 * index) % 7) + 0.0031 * index for index in range(count)]


POSITIONS = {"first": lambda count: 0, "interior": lambda count: count // 2, "last": lambda count: count - 1}


@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("extreme", ["largest", "smallest"])
def test_shift_is_recovered_with_extreme_anywhere(bench, levels, position, extreme):
    trips = base_trips(len(levels))
    trips[POSITIONS[position](len(levels))] = max(trips) + 1.234 if extreme == "largest" else min(trips) - 1.234

    check_recovered(bench(levels, trips), levels, trips)


@pytest.mark.parametrize("slope_mv", [0.0937, -0.0937], ids=["rising", "falling"])
def test_shift_is_recovered_along_a_ramp(bench, levels, slope_mv):
    trips = [-1.407 + slope_mv * index for index in range(len(levels))]

    check_recovered(bench(levels, trips), levels, trips)


@pytest.mark.parametrize("position, shift_mv", [("first", 1.09), ("last", 1.09), ("interior", -1.09), ("interior", 0.91)])
def test_shift_near_limit_is_reported_as_such(bench, levels, position, shift_mv):
    trips = [2.517] * len(levels)
    trips[POSITIONS[position](len(levels))] += shift_mv

    shift = check_recovered(bench(levels, trips), levels, trips)
    assert (shift > 1) == (abs(shift_mv) > 1), f"shift_mv = {shift} for a shift of {abs(shift_mv)} mV"


@pytest.mark.parametrize("trip_mv", [63.8, -63.8, 64.2, -64.2])
def test_first_level_range(bench, levels, trip_mv):
    trips = [trip_mv] * len(levels)

    result = bench(levels, trips)

    if abs(trip_mv) < FIRST_RANGE_MV:
        check_recovered(result, levels, trips)
    else:
        assert result.returncode == 0 and not result.errors, result.output[-2000:]
        assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with a trip of {trip_mv} mV"


@pytest.mark.parametrize("position", ["interior", "last"])
@pytest.mark.parametrize("offset_mv", [3.8, -3.8, 4.2, -4.2])
def test_later_level_bracket(bench, levels, position, offset_mv):
    trips = [-7.203] * len(levels)
    trips[POSITIONS[position](len(levels))] += offset_mv

    result = bench(levels, trips)

    if abs(offset_mv) < BRACKET_MV:
        check_recovered(result, levels, trips)
    else:
        assert result.returncode == 0 and not result.errors, result.output[-2000:]
        side = "above" if offset_mv > 0 else "below"
        assert f"dynoffset: trip point {side}" in result.output, result.output[-2000:]
        assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with a level {offset_mv} mV off"


FAULT_TRIPS = [10.03, 9.61, 10.47, 9.88, 10.21, 10.33, 9.74, 10.12, 9.95]


def fault_scope(scope, levels):
    trips = (FAULT_TRIPS * (len(levels) // len(FAULT_TRIPS) + 1))[:len(levels)]
    interior = POSITIONS["interior"](len(levels))
    if scope == "every probe":
        return trips, {}
    if scope == "interior level":
        return trips, {"fault_level": interior}
    if scope == "last level":
        return trips, {"fault_level": len(levels) - 1}

    # Single out the interior level's last probe, which lies 0.0625 mV or more from its others
    probe = search_inputs(trips, interior)[-1]
    return trips, {"fault_level": interior, "fault_from_mv": probe - 0.02, "fault_to_mv": probe + 0.02}


@pytest.mark.parametrize("scope", ["every probe", "interior level", "last level", "lone probe"])
@pytest.mark.parametrize("fault", [1, 2], ids=["no decision", "double decision"])
def test_faulty_decision_gives_no_figure(bench, levels, scope, fault):
    trips, faults = fault_scope(scope, levels)

    result = bench(levels, trips, fault=fault, **faults)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    message = "no decision" if fault == 1 else "both outputs fell"
    hits = re.findall(rf"^dynoffset: {message} at level (\d+), input (\S+) V$", result.output, re.MULTILINE)
    assert hits, result.output[-2000:]
    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with fault {fault} in {scope}"

    # Check a lone fault hit exactly the probe it was aimed at
    if scope == "lone probe":
        probe = faults["fault_from_mv"] + 0.02
        level = str(faults["fault_level"] + 1)
        assert [(index, float(vin) * 1e3) for index, vin in hits] == [(level, pytest.approx(probe, abs=1e-6))], hits


def test_fall_before_clock_gives_no_figure(bench, levels):
    result = bench(levels, base_trips(len(levels)), fall_at_ns=0.2)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    assert "an output fell before the clock edge" in result.output, result.output[-2000:]
    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with outputs falling at 0.2 ns"


def test_missing_window_gives_no_figure(bench, levels):
    result = bench(levels, base_trips(len(levels)), window=False)

    assert result.errors or result.returncode != 0, result.output[-2000:]
    assert result.figure("shift_mv") is None


GARBLED = {
    "no level": lambda text: re.sub(r"(?m)^\.param cm_levels = .*$", ".param cm_levels = 0", text),
    "part of a level": lambda text: re.sub(r"(?m)^\.param cm_levels = .*$", ".param cm_levels = 2.5", text),
    "count missing": lambda text: re.sub(r"(?m)^\.param cm_levels = .*\n", "", text),
    "levels missing": lambda text: re.sub(r"(?m)^\.func cm_level\(k\) .*\n", "", text),
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_window_gives_no_figure(bench, levels, garble):
    text = (BENCHES / "cm_window.spice").read_text()
    garbled = GARBLED[garble](text)
    assert garbled != text, f"cm_window.spice: nothing to garble for {garble}"

    result = bench(levels, base_trips(len(levels)), window=garbled)

    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with {garble}"


@pytest.mark.parametrize("window", [
    [0.5217],
    [0.6283, 0.5541, 0.5102, 0.4987],
    [0.6412, 0.6011, 0.5733, 0.5519, 0.5362, 0.5247, 0.5161, 0.5098, 0.5052, 0.5021, 0.5007, 0.4993],
], ids=["1 level", "4 levels", "12 levels"])
def test_deck_follows_level_count(bench, tmp_path_factory, window):
    text = window_text(window)
    levels = window_levels_of_text(text, tmp_path_factory)
    assert levels == pytest.approx(window, abs=1e-6)
    trips = base_trips(len(levels))
    if len(levels) > 1:
        trips[-1] -= 0.8

    check_recovered(bench(levels, trips, window=text), levels, trips)


NO_DECISION = r"^dynoffset: no decision at level (\d+), input (\S+) V$"
REPROBE_MISS = r"^dynoffset: no decision on re-probe at level (\d+), input (\S+) V$"


def off_grid_trips(count):
    """Unequal trip points halfway between steps of the 0.0625 mV grid, so no probe lands near them."""
    return [(math.floor(trip / RESOLUTION_MV) + 0.5) * RESOLUTION_MV for trip in base_trips(count)]


def beside_probe(levels, position, beside_uv, step=-1):
    """Trip points with one level's trip beside a probe of its own search (the last by default), and that
    probe in mV."""
    trips = off_grid_trips(len(levels))
    level = POSITIONS[position](len(levels))
    probe = search_inputs(trips, level)[step]
    trips[level] = probe + beside_uv * 1e-3

    # Check the moved trip point is still reached along the same path
    assert search_inputs(trips, level)[step] == probe, f"level {level + 1}: the search no longer reaches {probe} mV"
    return trips, level, probe


@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("step", [-1, -2], ids=["last probe", "probe before last"])
@pytest.mark.parametrize("beside_uv, band_uv", [(0.3, 0.5), (-0.3, 0.5), (0, 1.9)],
                         ids=["just above", "just below", "re-probes just outside the band"])
def test_probe_on_the_trip_point_gives_the_probe(bench, levels, position, step, beside_uv, band_uv):
    trips, level, probe = beside_probe(levels, position, beside_uv, step)

    result = bench(levels, trips, band_uv=band_uv)

    shift = result.figure("shift_mv")
    assert shift is not None, result.output[-2000:]
    echoed = [trip for _, trip in trip_points(result.output)]
    assert echoed[level] == pytest.approx(probe, abs=1e-6), f"level {level + 1}: trip point {echoed[level]} mV for a probe at {probe} mV"
    others = [trip for index, trip in enumerate(trips) if index != level]
    assert [trip for index, trip in enumerate(echoed) if index != level] == pytest.approx(others, abs=RESOLUTION_MV / 2 + MARGIN_MV)
    assert shift == pytest.approx(max(echoed) - min(echoed), abs=1e-6)

    # Check only that probe was undecided and the search stopped there
    misses = re.findall(NO_DECISION, result.output, re.MULTILINE)
    assert [(int(index), float(vin) * 1e3) for index, vin in misses] == [(level + 1, pytest.approx(probe, abs=1e-6))], misses
    assert "re-probes decide apart" in result.output, result.output[-2000:]


@pytest.mark.parametrize("position", ["first", "interior"])
@pytest.mark.parametrize("beside_uv, band_uv", [
    (0.3, 100),
    (0.3, 3),
    (0, 2.1),
    (0.3, 1.8),
    (-0.3, 1.8),
], ids=["stalled latch", "both re-probes in the band", "re-probes just inside the band",
        "upper re-probe in the band", "lower re-probe in the band"])
def test_undecided_re_probe_gives_no_figure(bench, levels, position, beside_uv, band_uv):
    trips, level, _ = beside_probe(levels, position, beside_uv)

    result = bench(levels, trips, band_uv=band_uv)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    misses = re.findall(REPROBE_MISS, result.output, re.MULTILINE)
    assert str(level + 1) in [index for index, _ in misses], result.output[-2000:]
    assert f"re-probes do not decide apart at level {level + 1}" in result.output, result.output[-2000:]
    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with a band of {band_uv} uV"


# Faults aimed at one re-probe of a probe that lies 0.3 uV below the trip point
RE_PROBE_FAULTS = {
    "upper re-probe decides negative": (3, 1.0, 3.0),
    "lower re-probe decides positive": (3, -3.0, -1.0),
    "upper re-probe both low": (2, 1.0, 3.0),
    "lower re-probe both low": (2, -3.0, -1.0),
}


@pytest.mark.parametrize("scope", RE_PROBE_FAULTS)
def test_wrong_re_probe_gives_no_figure(bench, levels, scope):
    fault, from_uv, to_uv = RE_PROBE_FAULTS[scope]
    trips, level, probe = beside_probe(levels, "interior", 0.3)

    result = bench(levels, trips, band_uv=0.5, fault=fault, fault_level=level,
                   fault_from_mv=probe + from_uv * 1e-3, fault_to_mv=probe + to_uv * 1e-3)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    assert f"re-probes do not decide apart at level {level + 1}" in result.output, result.output[-2000:]
    if fault == 2:
        assert "dynoffset: both outputs fell" in result.output, result.output[-2000:]
    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with {scope}"


@pytest.mark.parametrize("side", [1, -1], ids=["top", "bottom"])
def test_undecided_bound_is_not_re_probed(bench, levels, side):
    trips = off_grid_trips(len(levels))
    level = POSITIONS["interior"](len(levels))
    _, first_low = bisection(trips[0], -FIRST_RANGE_MV, FIRST_RANGE_MV, FIRST_HALVINGS)
    bound = first_low + side * BRACKET_MV
    trips[level] = bound - side * 0.3e-3

    result = bench(levels, trips, band_uv=0.5)

    # Check the bound, not a bisection probe, was the undecided one
    misses = re.findall(NO_DECISION, result.output, re.MULTILINE)
    assert [(int(index), float(vin) * 1e3) for index, vin in misses] == [(level + 1, pytest.approx(bound, abs=1e-6))], misses
    assert "re-probe" not in result.output, result.output[-2000:]
    assert result.figure("shift_mv") is None, f"shift_mv = {result.values.get('shift_mv')} with an undecided bound"
