"""Sizing tool and its predictions"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadris.comparator import gmid, predict, size
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def pelgrom():
    return json.loads((ROOT / "data" / "gmid" / "pelgrom.json").read_text())


# Pelgrom's law

def test_input_device_sigma_by_hand(pelgrom):
    # One finger of 6 um by 0.5 um: size factor (1.128)(1.00583)(1.01767), four fingers in 12 um2
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 6 + 0.965) * (0.001 * 56 / 3 + 0.999)
    hand = 3.356e-3 * factor / math.sqrt(12)

    found = predict.sigma_vt(pelgrom, "nfet_01v8", 24.0, 0.5, 4)
    print(f"Min1 at 24 / 0.5 um, 4 fingers: {found * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")

    assert found == pytest.approx(hand, rel=1e-9)
    assert found * 1e3 == pytest.approx(1.1107, abs=1e-3)


def test_pmos_sigma_has_no_size_factor(pelgrom):
    found = predict.sigma_vt(pelgrom, "pfet_01v8", 4.0, 0.5, 2)
    print(f"Mlatp1 at 4 / 0.5 um: {found * 1e3:.4f} mV")
    assert found == pytest.approx(5.856e-3 / math.sqrt(2.0), rel=1e-9)


def test_mismatch_figures_by_hand(pelgrom):
    sizes = {name: (24.0, 0.5, 4) if name.startswith("Min") else (4.0, 0.5, 2) for name in predict.TOPOLOGY}
    low = {name: 0.0 for name in predict.MATCHED} | {"Min1": 1.0, "Mlatp1": 0.05}
    high = dict(low) | {"Mlatp1": 0.09}

    sigma, shift, _ = predict.mismatch_figures(sizes, pelgrom, low, high)
    pair = predict.sigma_vt(pelgrom, "nfet_01v8", 24.0, 0.5, 4)
    latch = predict.sigma_vt(pelgrom, "pfet_01v8", 4.0, 0.5, 2)
    print(f"sigma {sigma * 1e3:.4f} mV, rms shift {shift * 1e3:.4f} mV")

    # Each matched pair has two independent devices
    assert sigma == pytest.approx(math.sqrt(2 * pair ** 2 + 2 * (0.05 * latch) ** 2), rel=1e-9)
    assert shift == pytest.approx(math.sqrt(2) * 0.04 * latch, rel=1e-9)


# Largest of n samples

@pytest.mark.parametrize("count", [40, 100])
def test_largest_over_against_draws(count):
    draws = np.random.default_rng(1).standard_normal((20000, count))
    drawn = np.abs(draws).max(axis=1).mean()
    found = predict.largest_over(count)
    print(f"largest |x| of {count}: {found:.4f} by the integral, {drawn:.4f} over 20000 draws")

    assert found == pytest.approx(drawn, rel=0.01)


def test_largest_over_one_is_the_half_normal_mean():
    assert predict.largest_over(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-9)


@pytest.mark.parametrize("count", [0, -40, 40.5, 100.0, "100", True, None])
def test_largest_over_garbled_count_fails(count):
    with pytest.raises(InputError) as error:
        predict.largest_over(count)
    print(f"{count!r}: {error.value}")
    assert repr(count) in str(error.value)


# Sensitivity runs

def run_text(trips):
    return "\n".join(f"sensitivity: {name} trip {value} V" for name, value in trips.items()) + "\n"


def test_sensitivities_are_read():
    trips = {"none": 1e-4} | {name: 1e-4 for name in predict.MATCHED} | {"Min1": 1e-4 + 0.01, "Mlatp1": 1e-4 + 0.0005}

    gains, bare = predict.read_sensitivity(run_text(trips), "test")
    print(f"gains {gains}")

    assert bare == pytest.approx(1e-4)
    assert gains["Min1"] == pytest.approx(1.0)
    assert gains["Mlatp1"] == pytest.approx(0.05)


@pytest.mark.parametrize("fault", ["missing device", "garbled value", "failed search"])
def test_bad_sensitivity_run_fails(fault):
    trips = {"none": "0"} | {name: "0" for name in predict.MATCHED}
    text = run_text(trips)
    if fault == "missing device":
        text = text.replace("sensitivity: Mmid1 trip 0 V\n", "")
    elif fault == "garbled value":
        text = text.replace("Mmid1 trip 0 V", "Mmid1 trip 0.0x1 V")
    else:
        text += "sensitivity: failed\n"

    with pytest.raises(InputError) as error:
        predict.read_sensitivity(text, "run.log")
    print(f"{fault}: {error.value}")
    assert "run.log" in str(error.value)


def test_probe_signs_in_the_netlist():
    sizes = {name: (1.0, 0.15, 1) for name in predict.TOPOLOGY}
    text = predict.netlist(sizes, probes=True, wiring=["Cw0 fp VSS 1e-15"])
    print(text)

    assert "Vprobe_Min1 INP_Min1 INP {-probe_Min1}" in text
    assert "Vprobe_Mlatp1 latp_Mlatp1 latp {probe_Mlatp1}" in text
    assert "Cw0 fp VSS 1e-15\n.ends" in text
    assert "Vprobe_Mtail" not in text


# Choice among candidates

OPTIONS = {"sigma_os_mv": 4.0, "noise_mv": 0.6, "shift_mv": 1.0}


def item(sigma=2.0, largest=0.5, noise=0.3, tdec=3.0, energy=900.0, decide=3.5):
    found = size.Candidate({}, {})
    found.predictions = {"offset_sigma_mv": sigma, "shift_largest_100_mv": largest, "noise_mv": noise,
                         "tdec_ss_hot_ns": tdec, "energy_tt_fj": energy, "decide_10uv_ss_cold_ns": decide}
    return found


@pytest.mark.parametrize("change, meets", [
    ({"sigma": 2.999}, True), ({"sigma": 3.001}, False),
    ({"largest": 0.719}, True), ({"largest": 0.721}, False),
    ({"noise": 0.479}, True), ({"noise": 0.481}, False),
    ({"decide": 7.39}, True), ({"decide": 7.41}, False), ({"decide": None}, False),
])
def test_margins_just_inside_and_past(change, meets):
    found = size.feasible(item(**change), OPTIONS)
    print(f"{change}: {'meets' if found else 'misses'} the margins, {size.misses(item(**change), OPTIONS)}")
    assert found is meets


def test_read_time_is_the_offset_bench_read():
    assert size.DECIDE_LIMIT_NS == pytest.approx(7.4)
    assert size.decides_in_time(7.4) and not size.decides_in_time(7.4 + 1e-9)


@pytest.mark.parametrize("order", ["lower energy first", "lower energy last"])
def test_lowest_energy_within_the_aim_is_chosen(order):
    cheap, costly, slow = item(energy=700.0), item(energy=900.0), item(tdec=3.6, energy=500.0)
    items = [cheap, costly, slow] if order == "lower energy first" else [slow, costly, cheap]

    assert size.choose(items, OPTIONS) is cheap


@pytest.mark.parametrize("order", ["stalled first", "stalled last"])
def test_stalled_latch_is_never_chosen(order):
    stalled, kept = item(energy=600.0, decide=17.3), item(energy=800.0, decide=3.2)
    items = [stalled, kept] if order == "stalled first" else [kept, stalled]

    assert size.choose(items, OPTIONS) is kept


@pytest.mark.parametrize("order", ["faster first", "faster last"])
def test_fastest_is_chosen_when_none_reaches_the_aim(order):
    fast, slow = item(tdec=3.5, energy=900.0), item(tdec=3.7, energy=500.0)
    items = [fast, slow] if order == "faster first" else [slow, fast]

    assert size.choose(items, OPTIONS) is fast


def test_nothing_is_chosen_without_margins():
    assert size.choose([item(sigma=3.5), item(noise=0.55)], OPTIONS) is None


# Latch regeneration

def latch_text(lines=None, trips=None):
    trips = trips or {"cm_low": "-8.10165E-05", "cm_high": "-3.3879E-05"}
    lines = lines or {"cm_low": ("2.60545", "4.12689", "5.391"), "cm_high": ("1.96233", "4.14842", "5.45831")}
    text = []
    for end in ("cm_low", "cm_high"):
        text.append(f"latch: {end} trip {trips[end]} V")
        for offset, delay in zip(("0.0001", "1e-06", "1e-07"), lines[end]):
            text.append(f"latch: {end} {offset} V " + ("undecided" if delay == "undecided" else f"decides at {delay} ns"))
    return "\n".join(text) + "\n"


def test_latch_run_is_read():
    found = predict.read_latch(latch_text(), "run.log")
    tau, decide = predict.regeneration(found["cm_low"]["decides_ns"])
    print(f"cm_low: {found['cm_low']}, tau {tau:.4f} ns, 0.01 mV at {decide:.3f} ns")

    assert found["cm_low"]["trip_v"] == pytest.approx(-8.10165e-5)
    assert tau == pytest.approx((5.391 - 4.12689) / math.log(10))
    assert decide == pytest.approx(2.60545 + tau * math.log(10))


def test_undecided_input_gives_no_time_constant():
    found = predict.read_latch(latch_text({"cm_low": ("5.9", "38.7", "undecided"), "cm_high": ("1.9", "4.1", "5.4")}), "run.log")
    figures = size.latch_figures(found)
    print(figures)

    assert figures["cm_low"]["tau_ns"] is None and figures["cm_low"]["decide_10uv_ns"] is None
    assert figures["end"] == "cm_low"


@pytest.mark.parametrize("order", ["slower end first", "slower end last"])
def test_slower_end_sets_the_figures(order):
    slow, fast = ("2.6", "4.1", "6.0"), ("1.9", "4.1", "5.4")
    lines = {"cm_low": slow, "cm_high": fast} if order == "slower end first" else {"cm_low": fast, "cm_high": slow}
    figures = size.latch_figures(predict.read_latch(latch_text(lines), "run.log"))
    expected = "cm_low" if order == "slower end first" else "cm_high"
    print(f"{order}: {figures['end']}, {figures[expected]['decide_10uv_ns']:.3f} ns")

    assert figures["end"] == expected


@pytest.mark.parametrize("fault, message", [
    ("missing decision", "0 decisions at cm_high for 1e-07 V"),
    ("garbled decision", "decision time at cm_low for 1e-06 V '4.1x'"),
    ("repeated decision", "2 decisions at cm_low for 0.0001 V"),
    ("missing trip", "0 trip points at cm_high"),
    ("garbled trip", "trip point at cm_low '-8.1E-0x5'"),
    ("negative time", "is not after the edge"),
    ("wrong way", "cm_low 1e-07 V decides the wrong way"),
    ("failed run", "the latch run failed"),
])
def test_bad_latch_run_fails(fault, message):
    text = latch_text()
    if fault == "missing decision":
        text = text.replace("latch: cm_high 1e-07 V decides at 5.45831 ns\n", "")
    elif fault == "garbled decision":
        text = text.replace("1e-06 V decides at 4.12689 ns", "1e-06 V decides at 4.1x ns")
    elif fault == "repeated decision":
        text += "latch: cm_low 0.0001 V decides at 2.7 ns\n"
    elif fault == "missing trip":
        text = text.replace("latch: cm_high trip -3.3879E-05 V\n", "")
    elif fault == "garbled trip":
        text = text.replace("-8.10165E-05", "-8.1E-0x5")
    elif fault == "negative time":
        text = text.replace("decides at 2.60545 ns", "decides at -0.2 ns")
    elif fault == "wrong way":
        text = text.replace("latch: cm_low 1e-07 V decides at 5.391 ns", "latch: cm_low 1e-07 V decides the wrong way")
    else:
        text += "latch: failed\n"

    with pytest.raises(InputError) as error:
        predict.read_latch(text, "run.log")
    print(f"{fault}: {error.value}")
    assert str(error.value).startswith("run.log: ") and message in str(error.value)


def test_growth_is_read():
    text = "latch: cm_high symmetric growth from 6.174 ns to 7.494 ns\n"
    assert predict.read_growth(text, "cm_high", "run.log") == pytest.approx(1.32 / math.log(10))


@pytest.mark.parametrize("text, message", [
    ("", "0 growth lines at cm_high"),
    ("latch: cm_high symmetric growth from 6.1.74 ns to 7.494 ns\n", "start of the growth '6.1.74'"),
    ("latch: cm_high symmetric growth from 7.494 ns to 6.174 ns\n", "not after its start"),
    ("latch: cm_high symmetric start stays balanced\nlatch: failed\n", "cm_high symmetric start stays balanced"),
])
def test_bad_growth_fails(text, message):
    with pytest.raises(InputError) as error:
        predict.read_growth(text, "cm_high", "run.log")
    print(f"{text.strip()!r}: {error.value}")
    assert message in str(error.value)


# Transient noise source

def test_noise_source_density_by_hand():
    source = size.trnoise_source(4e-16)
    print(source)
    assert source["amplitude_v"] == pytest.approx(math.sqrt(4e-16 / (2 * 50e-12)))
    assert source["trnoise"].startswith(f"trnoise({source['amplitude_v']:.6g} 5e-11 ")
    assert source["trrandom"] == f"trrandom(2 5e-11 0 {source['amplitude_v']:.6g} 0)"


# Limits and inputs

@pytest.mark.parametrize("text, value", [("4m", 4.0), ("0.6m", 0.6), ("4mV", 4.0), ("600u", 0.6), ("0.004V", 4.0)])
def test_limits_with_units(text, value):
    assert size.parse_volts(text, "--sigma-os") == pytest.approx(value)


@pytest.mark.parametrize("text", ["4", "0.004", "-4m", "0m", "four", ""])
def test_limits_without_units_fail(text):
    with pytest.raises(InputError) as error:
        size.parse_volts(text, "--sigma-os")
    print(f"{text!r}: {error.value}")
    assert "--sigma-os" in str(error.value)


def test_candidate_pair_runs_at_its_gm_id():
    tables = {"nfet_01v8": gmid.load_table("nfet_01v8", "tt")}
    found = size.candidate(tables, 2.5, 14.0, 4.0, 0.15, 1.8)
    density = found.knobs["tail_current_ua"] * 1e-6 / 2 / found.sizes["Min1"][0]
    gm_id = gmid.lookup(tables["nfet_01v8"], 0.5, 0.9, "gm_id", ("id_per_w", density))
    print(f"tail 2.5 um: {found.knobs['tail_current_ua']:.1f} uA, pair {found.sizes['Min1'][0]} um at gm/ID {gm_id:.2f}")

    assert found.sizes["Min1"] == found.sizes["Min2"]
    assert found.sizes["Mlatp1"] == found.sizes["Mlatp2"] == (4.0, 0.15, 2)
    assert found.sizes["Min1"][0] % 2.0 == 0
    assert gm_id == pytest.approx(14.0, abs=0.5)


def cadris(*args):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("fault, option, message", [
    ("missing window", "--window", "no such common-mode trace"),
    ("garbled window", "--window", "not JSON"),
    ("missing wiring", "--wiring", "no such wiring estimate"),
    ("bare limit", "--sigma-os", "give a voltage with its unit"),
])
def test_bad_inputs_fail_with_one_line(tmp_path, fault, option, message):
    out = tmp_path / "sizes.json"
    args = ["size", "comparator", "--out", out, "--work", tmp_path / "work"]
    if fault == "missing window":
        args += ["--window", tmp_path / "none.swing.json"]
    elif fault == "garbled window":
        (tmp_path / "w.swing.json").write_text("{ not json")
        args += ["--window", tmp_path / "w.swing.json"]
    elif fault == "missing wiring":
        window = tmp_path / "w.swing.json"
        window.write_text(json.dumps({"cm_low": 0.5, "cm_high": 0.63}))
        args += ["--window", window, "--wiring", tmp_path / "none.spice"]
    else:
        args += ["--sigma-os", "4"]

    done = cadris(*args)
    print(f"{fault}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr
    assert not out.exists()


# Latch decks on the kit's models

def test_short_latch_pmos_regenerates_fast_at_ss_cold(tmp_path, monkeypatch):
    # Narrow the search and the runs so both decks take seconds; the trip point lies within 0.1 mV
    monkeypatch.setattr(predict, "SEARCH_MV", 0.4)
    monkeypatch.setattr(predict, "TRIP_HALVINGS", 22)
    monkeypatch.setattr(predict, "LATCH_STOP_NS", 12.0)
    cold = size.cold_corner(size.SIGNOFF)
    library = gmid.kit_library("sky130", os.environ.get("PDK_ROOT"))
    tables = {"nfet_01v8": gmid.load_table("nfet_01v8", "tt")}
    sizes = size.candidate(tables, 3.0, 15.5, 4.0, 0.15, 1.8).sizes
    window = {"cm_low": 0.4992, "cm_high": 0.6256}
    wiring = size.wiring(ROOT / "data" / "comparator_wiring.spice")

    runs = [predict.Run("slope", tmp_path / "slope", predict.latch_deck(sizes, cold, library, window, wiring)),
            predict.Run("symmetric", tmp_path / "symmetric",
                        predict.symmetric_deck(sizes, cold, library, "cm_high", window["cm_high"], wiring))]
    logs = predict.run_all(runs, 2)
    figures = size.latch_figures(predict.read_latch(logs["slope"], tmp_path / "slope"))
    symmetric = predict.read_growth(logs["symmetric"], "cm_high", tmp_path / "symmetric")
    print(f"cm_low {figures['cm_low']}\ncm_high {figures['cm_high']}\nsymmetric tau {symmetric:.3f} ns")

    for end in ("cm_low", "cm_high"):
        assert figures[end]["tau_ns"] == pytest.approx(symmetric, rel=size.LATCH_CHECK_LIMIT)
        assert size.decides_in_time(figures[end]["decide_10uv_ns"])
