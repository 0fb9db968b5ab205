"""Offset testbench against a stub comparator"""

import re
import shutil
from pathlib import Path

import pytest

from benchlib import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUB = Path(__file__).resolve().parent / "cases" / "stub_trip_comparator.spice"
BAND_STUB = Path(__file__).resolve().parent / "cases" / "stub_band_comparator.spice"

# The search spans 128 mV in 11 halvings. The stub's ideal comparison adds next to nothing.
RESOLUTION_MV = 128 / 2**11
MARGIN_MV = 0.005

TRIP_LINE = re.compile(r"^offset: upper end (\d), trip point (\S+) V$", re.MULTILINE)


def window_split():
    text = (BENCHES / "cm_window.spice").read_text()
    ends = {name: float(value) for name, value in re.findall(r"(?m)^\.param\s+(cm_low|cm_high)\s*=\s*([-+.\deE]+)", text)}
    assert ends["cm_low"] < ends["cm_high"], f"cm_window.spice: window {ends} is empty"
    return (ends["cm_low"] + ends["cm_high"]) / 2


def stub_text(trip_low_mv, trip_high_mv, fault_low=0, fault_high=0, fault_from_mv=-1000, fault_to_mv=1000, fall_at_ns=1.0,
              band_uv=None):
    """The trip stub, or with band_uv (lower end, upper end) the stub with an undecided band about each trip point."""
    parameters = {
        "stub_fall_at": f"{fall_at_ns:g}n",
        "stub_split": f"{window_split():.6g}",
        "stub_trip_low": f"{trip_low_mv * 1e-3:.9g}",
        "stub_trip_high": f"{trip_high_mv * 1e-3:.9g}",
        "stub_fault_low": str(fault_low),
        "stub_fault_high": str(fault_high),
        "stub_fault_from": f"{fault_from_mv * 1e-3:.9g}",
        "stub_fault_to": f"{fault_to_mv * 1e-3:.9g}",
    }
    stub = STUB
    if band_uv is not None:
        stub = BAND_STUB
        parameters["stub_band_low"] = f"{band_uv[0] * 1e-6:.9g}"
        parameters["stub_band_high"] = f"{band_uv[1] * 1e-6:.9g}"
    text = stub.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{stub}: no single .param {name}"
    return text


def trip_points(output):
    """Trip points in mV echoed by the deck, keyed by end of the window."""
    return {int(end): float(trip) * 1e3 for end, trip in TRIP_LINE.findall(output)}


@pytest.fixture
def bench(tmp_path):
    """Lay out benches/ and cells/ under tmp_path and run the deck there with the stub."""
    def run(trip_low_mv, trip_high_mv, window=True, **faults):
        (tmp_path / "benches").mkdir()
        (tmp_path / "cells").mkdir()
        shutil.copy(BENCHES / "offset.sp", tmp_path / "benches" / "offset.sp")
        if window:
            shutil.copy(BENCHES / "cm_window.spice", tmp_path / "benches" / "cm_window.spice")
        (tmp_path / "cells" / "comparator.spice").write_text(stub_text(trip_low_mv, trip_high_mv, **faults))
        result = run_deck(tmp_path / "benches" / "offset.sp")
        print(f"offset: stub trips {trip_low_mv} / {trip_high_mv} mV, ngspice exit {result.returncode}, "
              f"vos_mv {result.figure('vos_mv')}, cm_shift_mv {result.figure('cm_shift_mv')}, "
              f"echoed {trip_points(result.output)}, errors {result.errors}")
        return result
    return run


@pytest.mark.parametrize("trip_low_mv, trip_high_mv", [
    (0, 0),
    (-5, -3),
    (-1, -3),
    (12.5, -20),
    (-30, 41.3),
    (0, -7.2),
    (17.77, 0),
    (-0.3, 0.4),
])
def test_trip_points_are_recovered(bench, trip_low_mv, trip_high_mv):
    result = bench(trip_low_mv, trip_high_mv)

    vos = result.figure("vos_mv")
    shift = result.figure("cm_shift_mv")
    assert vos is not None and shift is not None, result.output[-2000:]
    assert vos == pytest.approx(trip_low_mv, abs=RESOLUTION_MV + MARGIN_MV)
    assert shift == pytest.approx(abs(trip_high_mv - trip_low_mv), abs=2 * RESOLUTION_MV + MARGIN_MV)
    assert shift >= 0

    # Check each end found its own trip point
    echoed = trip_points(result.output)
    assert echoed == pytest.approx({0: trip_low_mv, 1: trip_high_mv}, abs=RESOLUTION_MV + MARGIN_MV)


def test_shift_is_reported_as_magnitude(bench):
    result = bench(3, 1)

    shift = result.figure("cm_shift_mv")
    assert shift is not None, result.output[-2000:]
    assert shift == pytest.approx(2, abs=2 * RESOLUTION_MV + MARGIN_MV), f"cm_shift_mv = {shift} for a signed shift of -2 mV"


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("trip_mv", [63.8, -63.8])
def test_trip_just_inside_range_is_reported(bench, upper, trip_mv):
    trips = [0, 0]
    trips[upper] = trip_mv

    result = bench(*trips)

    vos = result.figure("vos_mv")
    shift = result.figure("cm_shift_mv")
    assert vos is not None and shift is not None, result.output[-2000:]
    assert vos == pytest.approx(trips[0], abs=RESOLUTION_MV + MARGIN_MV)
    assert shift == pytest.approx(abs(trip_mv), abs=2 * RESOLUTION_MV + MARGIN_MV)


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("trip_mv", [64.2, -64.2])
def test_trip_outside_range_gives_no_figure(bench, upper, trip_mv):
    trips = [0, 0]
    trips[upper] = trip_mv

    result = bench(*trips)

    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with a trip of {trip_mv} mV"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with a trip of {trip_mv} mV"


# The 11th probe of a search for 10.03 mV lies at 10.0625 mV, and no earlier probe falls between 10.05 and 10.07 mV.
FAULT_SCOPES = {
    "every probe": {"fault_low": None, "fault_high": None},
    "upper end": {"fault_high": None},
    "last probe at lower end": {"fault_low": None, "fault_from_mv": 10.05, "fault_to_mv": 10.07},
}


@pytest.mark.parametrize("scope", FAULT_SCOPES)
@pytest.mark.parametrize("fault", [1, 2], ids=["no decision", "double decision"])
def test_faulty_decision_gives_no_figure(bench, scope, fault):
    faults = {name: fault if value is None else value for name, value in FAULT_SCOPES[scope].items()}

    result = bench(10.03, -4, **faults)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    message = "no decision" if fault == 1 else "both outputs fell"
    assert message in result.output, result.output[-2000:]
    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with fault {fault} in {scope}"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with fault {fault} in {scope}"


def test_single_fault_window_hits_one_probe(bench):
    result = bench(10.03, -4, fault_low=1, fault_from_mv=10.05, fault_to_mv=10.07)

    # Check the fault catches exactly the last probe, so the test above covers a lone bad probe
    misses = re.findall(r"^offset: no decision at upper end (\d), input (\S+) V$", result.output, re.MULTILINE)
    assert [(end, float(vin) * 1e3) for end, vin in misses] == [("0", pytest.approx(10.0625, abs=1e-6))], result.output[-2000:]


def test_missing_window_gives_no_figure(bench):
    result = bench(1, 2, window=False)

    assert result.errors, result.output[-2000:]
    assert result.figure("vos_mv") is None
    assert result.figure("cm_shift_mv") is None


def test_fall_before_clock_gives_no_figure(bench):
    result = bench(2.5, -1.5, fall_at_ns=0.2)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    assert "an output fell before the clock edge" in result.output, result.output[-2000:]
    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with outputs falling at 0.2 ns"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with outputs falling at 0.2 ns"


# Probes the search reaches on its way to a trip point just beside them: -0.875 mV is the tenth
# probe, so the search must stop early, and -0.5625 mV the eleventh and last.
LANDINGS_MV = [-0.875, -0.5625]
OTHER_TRIP_MV = 2.71
NO_DECISION = r"^offset: no decision at upper end (\d), input (\S+) V$"
REPROBE_MISS = r"^offset: no decision on re-probe at upper end (\d), input (\S+) V$"


def band_case(upper, probe_mv, beside_uv, band_uv):
    """Trip points with one end's trip beside a probe, and the same band at both ends."""
    trips = [OTHER_TRIP_MV, OTHER_TRIP_MV]
    trips[upper] = probe_mv + beside_uv * 1e-3
    return trips, (band_uv, band_uv)


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("probe_mv", LANDINGS_MV)
@pytest.mark.parametrize("beside_uv, band_uv", [(0.3, 0.5), (-0.3, 0.5), (0, 1.9)],
                         ids=["just above", "just below", "re-probes just outside the band"])
def test_probe_on_the_trip_point_gives_the_probe(bench, upper, probe_mv, beside_uv, band_uv):
    trips, bands = band_case(upper, probe_mv, beside_uv, band_uv)

    result = bench(*trips, band_uv=bands)

    vos = result.figure("vos_mv")
    shift = result.figure("cm_shift_mv")
    assert vos is not None and shift is not None, result.output[-2000:]
    echoed = trip_points(result.output)
    assert echoed[upper] == pytest.approx(probe_mv, abs=1e-6), f"trip point {echoed[upper]} mV for a probe at {probe_mv} mV"
    assert echoed[1 - upper] == pytest.approx(OTHER_TRIP_MV, abs=RESOLUTION_MV + MARGIN_MV)
    assert vos == pytest.approx(echoed[0], abs=1e-6)
    assert shift == pytest.approx(abs(echoed[1] - echoed[0]), abs=1e-6)

    # Check the probe was undecided once and the search stopped there
    misses = re.findall(NO_DECISION, result.output, re.MULTILINE)
    assert [(int(end), float(vin) * 1e3) for end, vin in misses] == [(upper, pytest.approx(probe_mv, abs=1e-6))], misses
    assert "re-probes decide apart" in result.output, result.output[-2000:]


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("beside_uv, band_uv", [
    (0.3, 100),
    (0.3, 3),
    (0, 2.1),
    (0.3, 1.8),
    (-0.3, 1.8),
], ids=["stalled latch", "both re-probes in the band", "re-probes just inside the band",
        "upper re-probe in the band", "lower re-probe in the band"])
def test_undecided_re_probe_gives_no_figure(bench, upper, beside_uv, band_uv):
    trips, bands = band_case(upper, LANDINGS_MV[0], beside_uv, band_uv)

    result = bench(*trips, band_uv=bands)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    misses = re.findall(REPROBE_MISS, result.output, re.MULTILINE)
    assert str(upper) in [end for end, _ in misses], result.output[-2000:]
    assert f"re-probes do not decide apart at upper end {upper}" in result.output, result.output[-2000:]
    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with a band of {band_uv} uV"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with a band of {band_uv} uV"


# Faults aimed at one re-probe of the probe at -0.875 mV, which lies 0.3 uV below the trip point
RE_PROBE_FAULTS = {
    "upper re-probe decides negative": (3, 1.0, 3.0),
    "lower re-probe decides positive": (3, -3.0, -1.0),
    "upper re-probe both low": (2, 1.0, 3.0),
    "lower re-probe both low": (2, -3.0, -1.0),
}


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("scope", RE_PROBE_FAULTS)
def test_wrong_re_probe_gives_no_figure(bench, upper, scope):
    fault, from_uv, to_uv = RE_PROBE_FAULTS[scope]
    probe_mv = LANDINGS_MV[0]
    trips, bands = band_case(upper, probe_mv, 0.3, 0.5)
    faults = {"fault_high" if upper else "fault_low": fault,
              "fault_from_mv": probe_mv + from_uv * 1e-3, "fault_to_mv": probe_mv + to_uv * 1e-3}

    result = bench(*trips, band_uv=bands, **faults)

    assert result.returncode == 0 and not result.errors, result.output[-2000:]
    assert f"re-probes do not decide apart at upper end {upper}" in result.output, result.output[-2000:]
    if fault == 2:
        assert "offset: both outputs fell" in result.output, result.output[-2000:]
    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with {scope}"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with {scope}"


@pytest.mark.parametrize("upper", [0, 1], ids=["lower end", "upper end"])
@pytest.mark.parametrize("trip_mv", [63.9997, -63.9997])
def test_undecided_bound_is_not_re_probed(bench, upper, trip_mv):
    trips, bands = band_case(upper, trip_mv, 0, 0.5)

    result = bench(*trips, band_uv=bands)

    # Check the bound, not a bisection probe, was the undecided one
    misses = re.findall(NO_DECISION, result.output, re.MULTILINE)
    bound_mv = 64 if trip_mv > 0 else -64
    assert [(int(end), float(vin) * 1e3) for end, vin in misses] == [(upper, pytest.approx(bound_mv, abs=1e-6))], misses
    assert "re-probe" not in result.output, result.output[-2000:]
    assert result.figure("vos_mv") is None, f"vos_mv = {result.values.get('vos_mv')} with an undecided bound"
    assert result.figure("cm_shift_mv") is None, f"cm_shift_mv = {result.values.get('cm_shift_mv')} with an undecided bound"
