"""gm/ID tables, their lookup and the Pelgrom check"""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cadris.comparator import gmid
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "gmid_hand.csv"
TT = gmid.Corner("tt", "tt", 1.8, 27)


def cadris(*args, env=None):
    command = [sys.executable, "-m", "cadris.cli", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)


@pytest.fixture(scope="module")
def hand():
    return gmid.read_table(HAND)


# Loader and lookup on the hand-made table

def test_hand_table_loads(hand):
    print(f"hand table: {hand['l_um'].size} rows, columns {list(hand.columns)}")

    assert list(hand.columns) == list(gmid.COLUMNS)
    assert hand["l_um"].size == 16
    assert hand["id_per_w"][0] == 1e-7 and hand["cgg_per_w"][-1] == 2e-15


def test_lookup_on_a_curve(hand):
    found = gmid.lookup(hand, 0.5, 0.3, "gm_id", at=("vgs_v", 0.5))
    current = gmid.lookup(hand, 0.5, 0.3, "id_per_w", at=("gm_id", 20))
    print(f"L 0.5 um, VDS 0.3 V: gm_id {found} at VGS 0.5 V, id_per_w {current:.4g} at gm_id 20")

    assert found == pytest.approx(20)
    assert current == pytest.approx(5.5e-6)


def test_lookup_takes_the_crossing_at_the_highest_vgs(hand):
    # gm_id 23 is crossed rising (VGS 0.2 to 0.4) and falling (0.4 to 0.6); the falling side is taken
    current = gmid.lookup(hand, 0.5, 0.3, "id_per_w", at=("gm_id", 23))
    print(f"gm_id 23: id_per_w {current:.4g} (rising side would give 4e-7)")

    assert current == pytest.approx(2.8e-6)


@pytest.mark.parametrize("length, drain, expected", [(0.75, 0.6, 5.5e-6 * 0.7875), (0.6, 0.3, 5.5e-6 * 0.9),
                                                     (1.0, 0.5, 5.5e-6 * (0.5 * 2 / 3 + 0.55 / 3))],
                         ids=["middle", "along L", "along VDS"])
def test_lookup_interpolates_between_curves(hand, length, drain, expected):
    current = gmid.lookup(hand, length, drain, "id_per_w", at=("gm_id", 20))
    print(f"L {length} um, VDS {drain} V: id_per_w {current:.6g}, expected {expected:.6g}")

    assert current == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("length, drain, at, key", [
    (0.4, 0.3, ("gm_id", 20), "L = 0.4 um is outside"),
    (1.1, 0.3, ("gm_id", 20), "L = 1.1 um is outside"),
    (0.5, 0.2, ("gm_id", 20), "VDS = 0.2 V is outside"),
    (0.5, 1.0, ("gm_id", 20), "VDS = 1 V is outside"),
    (0.5, 0.3, ("gm_id", 25.5), "gm_id = 25.5 is outside"),
    (0.5, 0.3, ("gm_id", 7.5), "gm_id = 7.5 is outside"),
    (0.75, 0.6, ("vgs_v", 0.9), "vgs_v = 0.9 is outside"),
    (0.5, 0.3, ("vth", 0.5), "no column vth"),
    (0.5, 0.3, ("gm_id", float("nan")), "not a number"),
])
def test_lookup_refuses_points_outside(hand, length, drain, at, key):
    with pytest.raises(InputError) as error:
        gmid.lookup(hand, length, drain, "id_per_w", at=at)
    print(f"L {length}, VDS {drain}, {at}: {error.value}")

    assert key in str(error.value) and str(error.value).startswith("gmid_hand")


@pytest.mark.parametrize("fault, key", [
    ("garbled", "line 6 is not 8 numbers"),
    ("short row", "line 6 is not 8 numbers"),
    ("missing column", "no column cgg_per_w"),
    ("no rows", "no rows"),
    ("missing", "no such gm/ID table"),
])
def test_bad_tables_are_refused(tmp_path, fault, key):
    lines = HAND.read_text().splitlines()
    path = tmp_path / "table.csv"
    if fault == "garbled":
        lines[5] = lines[5].replace("30", "3O")
    elif fault == "short row":
        lines[5] = lines[5].rsplit(",", 1)[0]
    elif fault == "missing column":
        lines = [line.rsplit(",", 1)[0] if not line.startswith("#") else line for line in lines]
    elif fault == "no rows":
        lines = lines[:3]
    if fault != "missing":
        path.write_text("\n".join(lines) + "\n")

    with pytest.raises(InputError) as error:
        gmid.read_table(path)
    print(f"{fault}: {error.value}")

    assert key in str(error.value) and str(path) in str(error.value)


def test_load_table_by_name(tmp_path):
    shutil.copy(HAND, tmp_path / "nfet_01v8_ss_hot.csv")
    table = gmid.load_table("sky130_fd_pr__nfet_01v8", "ss_hot", folder=tmp_path)
    print(f"loaded {table.name}: {table['l_um'].size} rows")
    assert table.name == "nfet_01v8_ss_hot"

    for device, corner, key in (("nfet_01v8", "nocorner", "corner nocorner: not in"),
                                ("nokit_nfet", "tt", "device nokit_nfet: unknown"),
                                ("pfet_01v8", "tt", "no such gm/ID table")):
        with pytest.raises(InputError) as error:
            gmid.load_table(device, corner, folder=tmp_path)
        print(f"{device} at {corner}: {error.value}")
        assert key in str(error.value)


# Output of ngspice

def sweep_text(device, corner, lengths, garble=None):
    """A sweep file as the table deck's wrdata writes it, with gm/ID 10 and gm/gds 20 everywhere."""
    vectors = [f"{gmid.inner(device)}[{name}]" for name in gmid.OP_PARAMETERS]
    sign = 1 if device.startswith("n") else -1
    lines = []
    for length in lengths:
        for drain in gmid.drain_points(corner):
            lines.append(f"block {length:g} {drain:g}")
            lines.append(" v-sweep " + " ".join(vectors))
            for index, gate in enumerate(gmid.gate_points(corner)):
                current = 1e-6 * (index + 1)
                lines.append(f" {gate:.8e} {sign * current:.8e} {10 * current:.8e} {current / 2:.8e} {1e-15:.8e}")
    if garble:
        lines[garble[0]] = garble[1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_sweep_is_read(device):
    rows = gmid.read_sweep(sweep_text(device, TT, (0.5, 1.0)), "sweep.txt", device, TT, lengths=(0.5, 1.0))
    print(f"{device}: {len(rows)} rows, first {rows[0]}")

    assert len(rows) == 2 * 3 * 73
    length, drain, gate, per_width, gm_id, gm_gds, ft, cgg = rows[74]
    assert (length, drain, gate) == (0.5, 0.3, 0.025)
    assert per_width == pytest.approx(2e-6 / gmid.WIDTH_UM)
    assert gm_id == pytest.approx(10) and gm_gds == pytest.approx(20)
    assert ft == pytest.approx(2e-5 / (2 * math.pi * 1e-15))
    assert cgg == pytest.approx(1e-15 / gmid.WIDTH_UM)


@pytest.mark.parametrize("garble, key", [
    ((5, " 1.0e-01 2.0e-06 zz 1.0e-06 1.0e-15"), "line 6 not understood"),
    ((5, " 1.0e-01 2.0e-06 2.0e-05"), "line 6 not understood"),
    ((0, "blok 0.5 0.1"), "line 1 not understood"),
    ((75, "block 0.5 0.6"), "sweep blocks, not the deck's"),
    ((40, ""), "has 72 VGS points, not the deck's 73"),
], ids=["word", "short", "first line", "wrong block", "missing point"])
def test_unparsed_sweep_lines_fail(garble, key):
    text = sweep_text("nfet_01v8", TT, (0.5,), garble)
    with pytest.raises(InputError) as error:
        gmid.read_sweep(text, "sweep.txt", "nfet_01v8", TT, lengths=(0.5,))
    print(f"{garble}: {error.value}")

    assert key in str(error.value) and str(error.value).startswith("sweep.txt")


def test_zero_current_fails():
    text = sweep_text("nfet_01v8", TT, (0.5,)).replace(" 1.00000000e-06 1.00000000e-05", " 0.00000000e+00 1.00000000e-05", 1)
    with pytest.raises(InputError) as error:
        gmid.read_sweep(text, "sweep.txt", "nfet_01v8", TT, lengths=(0.5,))
    print(error.value)
    assert "zero id" in str(error.value)


def mismatch_text(device, samples, drains, thresholds, header=None):
    names = gmid.mismatch_vectors(device, 0, samples)
    values = [*drains, *thresholds]
    return (header or " d0_0 " + " ".join(names)) + "\n " + " ".join(f"{value:.8e}" for value in [values[0], *values]) + "\n"


def test_mismatch_output_is_read():
    drains = np.array([1.0, 1.1, 0.9])
    gates, thresholds = gmid.read_mismatch(mismatch_text("pfet_01v8", 3, drains, [-0.9, -0.8, -1.0]), "size0.txt",
                                           "pfet_01v8", 0, 3, 1.8)
    print(f"pfet VSG {gates}, VT {thresholds}")

    assert gates == pytest.approx(1.8 - drains)
    assert thresholds == pytest.approx([0.9, 0.8, 1.0])

    with pytest.raises(InputError) as error:
        gmid.read_mismatch(mismatch_text("nfet_01v8", 3, drains, [0.5] * 3, header=" d0_0 v(d0_0) v(d0_1)"), "size0.txt",
                           "nfet_01v8", 0, 3, 1.8)
    print(f"short header: {error.value}")
    assert "line 1 not understood" in str(error.value)

    with pytest.raises(InputError) as error:
        gmid.read_mismatch(mismatch_text("nfet_01v8", 3, drains, [0.5] * 3).replace("5.00000000e-01", "nan", 1),
                           "size0.txt", "nfet_01v8", 0, 3, 1.8)
    print(f"nan: {error.value}")
    assert "finite values" in str(error.value)


# Mismatch parameters of the kit

@pytest.fixture(scope="module")
def kit():
    return {device: gmid.kit_mismatch(device, os.environ["PDK_ROOT"]) for device in gmid.DEVICES}


def test_kit_constants(kit):
    nfet, pfet = kit["nfet_01v8"], kit["pfet_01v8"]
    print(f"nfet {nfet.constant * 1e3:g} mV um, factor at 1 x 0.5 {nfet.factor(1, 0.5):.4f}; "
          f"pfet {pfet.constant * 1e3:g} mV um, factor {pfet.factor(1, 0.5):.4f}")

    assert nfet.constant == pytest.approx(3.356e-3) and pfet.constant == pytest.approx(5.856e-3)

    # The nfet's size factor multiplies its sample; the pfet's sample is added after the factor
    assert nfet.factor(1, 0.5) == pytest.approx((0.064 / 0.5 + 0.992) * (0.245 + 0.965) * (0.056 / 0.5 + 0.999))
    assert nfet.sigma(4, 1) == pytest.approx(3.356e-3 / 2 * 1.056 * (0.245 / 4 + 0.965) * (0.014 + 0.999))
    assert pfet.factor(1, 0.5) == pytest.approx(1) and pfet.factor(4, 1) == pytest.approx(1)
    assert "deltox" in nfet.commented and "deltox" in pfet.commented
    assert nfet.tox_ratio == pytest.approx(3.443e-3)


def fake_kit(folder, deltox):
    """A combined-models folder with one small nfet subcircuit."""
    models = folder / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_global.spice").write_text(
        ".param\n+ sw_tox_lv_nom = 4.148E-09\n.param\n+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ; oxide\n"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.0e-03 ;  Nmos VT\n")
    (models / "models_fet.spice").write_text(
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n.param  l = 1 w = 1\n"
        "+ swx_tox = {sw_mm_tox_lv*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        "Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n"
        f"{deltox}+ deltox = {{swx_tox}}\n"
        "+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        ".model nshort_model.1 nmos\n")
    return folder


def test_fake_kit_is_read_and_an_active_oxide_term_refused(tmp_path):
    found = gmid.kit_mismatch("nfet_01v8", fake_kit(tmp_path / "commented", "* "))
    print(f"fake kit: {found.constant * 1e3:g} mV um, sigma at 1 x 1 {found.sigma(1, 1) * 1e3:g} mV")
    assert found.sigma(1, 1) == pytest.approx(2e-3) and found.sigma(4, 1) == pytest.approx(1e-3)

    with pytest.raises(InputError) as error:
        gmid.kit_mismatch("nfet_01v8", fake_kit(tmp_path / "active", ""))
    print(f"active deltox: {error.value}")
    assert "deltox draws a mismatch sample" in str(error.value)

    with pytest.raises(InputError) as error:
        gmid.kit_mismatch("pfet_01v8", tmp_path / "commented")
    print(f"no pfet: {error.value}")
    assert "no sw_mm_vth0_sky130_fd_pr__pfet_01v8" in str(error.value)


# The 15 % comparison

@pytest.mark.parametrize("measured, passes", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)],
                         ids=["high inside", "high past", "low inside", "low past"])
def test_limit_on_both_sides(measured, passes):
    print(f"measured {measured} against 1: deviation {gmid.deviation(measured, 1.0):+.4f}, passes {passes}")
    assert gmid.within(measured, 1.0) is passes


def rows(first, second):
    return [{"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.5, "measured_mv_um": first, "derived_mv_um": 5.0},
            {"device": "nfet_01v8", "w_um": 4.0, "l_um": 1.0, "measured_mv_um": second, "derived_mv_um": 4.0}]


@pytest.mark.parametrize("first, second, size", [(5.5, 3.0, "4 um x L 1"), (6.0, 3.8, "1 um x L 0.5"),
                                                 (6.0, 4.8, "1 um x L 0.5"), (5.2, 4.8, "4 um x L 1")],
                         ids=["second worse", "first worse", "tie, first taken", "below and above"])
def test_worst_size_in_both_orders(first, second, size):
    message = gmid.failure(rows(first, second))
    print(f"{first} of 5 and {second} of 4: {message}")

    assert message and f"W {size} um" in message


def test_sizes_within_the_limit_pass():
    assert gmid.failure(rows(5.7, 3.5)) is None
    assert "past 15%" in gmid.failure(rows(5.76, 3.5))


# Decks

def test_decks():
    library = Path("/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
    ss = gmid.Corner("ss_hot", "ss", 1.62, 125)
    table = gmid.table_deck("pfet_01v8", ss, library)
    mismatch = gmid.mismatch_deck("nfet_01v8", TT, library)
    print(table)

    assert f".lib {library} ss\n.temp 125\n" in table
    assert "foreach lval 0.15 0.18 0.25 0.35 0.5 0.75 1\n" in table and "foreach vds 0.1 0.3 0.81\n" in table
    assert "dc vgate 0 1.6 0.025" in table and "Vsupply source 0 1.62" in table
    assert "save @m.xm1.msky130_fd_pr__pfet_01v8[id] @m.xm1.msky130_fd_pr__pfet_01v8[gm]" in table
    assert f".lib {library} tt_mm\n.option seed={gmid.MISMATCH_SEED}\n" in mismatch
    assert mismatch.count(" sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1") == gmid.MISMATCH_SAMPLES >= 400
    assert mismatch.count(" sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1") == gmid.MISMATCH_SAMPLES
    assert "set num_threads=1" in gmid.SPICEINIT
    assert gmid.gate_points(gmid.Corner("ff_cold", "ff", 1.98, -40))[-1] == 1.975


# One short ngspice run of each deck, for the names that ngspice gives its vectors

@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    library = gmid.kit_library(gmid.KIT, os.environ.get("PDK_ROOT"))
    folder = tmp_path_factory.mktemp("gmid")
    jobs = [gmid.Job("table", folder / "table", gmid.table_deck("nfet_01v8", TT, library, lengths=(0.5,)), ("sweep.txt",)),
            gmid.Job("mismatch", folder / "mismatch", gmid.mismatch_deck("pfet_01v8", TT, library, samples=20), ("size0.txt",))]
    print("running two short ngspice decks")
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = list(pool.map(lambda job: gmid.run_job("ngspice", job), jobs))
    return jobs, codes


def test_short_table_run(short_runs):
    (job, _), (code, _) = short_runs
    assert code == 0, (job.folder / "run.log").read_text()[-2000:]
    text, path = gmid.read_output(job, "sweep.txt")
    rows = np.array(gmid.read_sweep(text, path, "nfet_01v8", TT, lengths=(0.5,)))
    at = rows[(rows[:, 1] == 0.9) & np.isclose(rows[:, 2], 0.9)][0]
    print("nfet L 0.5 um, VDS 0.9 V, VGS 0.9 V: " + ", ".join(f"{name} {value:.4g}" for name, value in zip(gmid.COLUMNS, at)))

    assert (job.folder / ".spiceinit").read_text() == gmid.SPICEINIT

    assert 4 < at[4] < 12 and at[5] > 10 and 1e9 < at[6] < 1e11
    assert 20 < rows[0, 4] < 40


def test_short_mismatch_run(short_runs):
    (_, job), (_, code) = short_runs
    assert code == 0, (job.folder / "run.log").read_text()[-2000:]
    text, path = gmid.read_output(job, "size0.txt")
    gates, thresholds = gmid.read_mismatch(text, path, "pfet_01v8", 0, 20, 1.8)
    print(f"pfet 1 x 0.5: VSG {gates.mean():.4f} V, VT {thresholds.mean():.4f} V, sigma {gates.std(ddof=1) * 1e3:.2f} mV")

    assert abs(gates.mean() - thresholds.mean()) < 0.03
    assert 0.004 < gates.std(ddof=1) < 0.015


# Command

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("fault, key", [
    ("corner", "corner nocorner: unknown"),
    ("device", "device nokit_nfet: unknown"),
    ("kit", "kit nokit: unknown"),
    ("no PDK", "no such model library"),
    ("PDK_ROOT unset", "PDK_ROOT is not set"),
    ("no ngspice", "not found"),
    ("ngspice fails", "ngspice failed on nfet_01v8 at tt (exit 3)"),
    ("unparsed line", "line 1 not understood: 'Error: this is not a sweep'"),
    ("no output", "ngspice wrote no"),
    ("jobs", "--jobs = 0 must be at least 1"),
])
def test_bad_input_fails_with_one_line(tmp_path, fault, key):
    out, env = tmp_path / "out", dict(os.environ)
    args = ["gmid", "--device", "nfet_01v8", "--corner", "tt", "--out", out, "--work", tmp_path / "work"]
    if fault == "corner":
        args += ["--corner", "nocorner"]
    elif fault == "device":
        args += ["--device", "nokit_nfet"]
    elif fault == "kit":
        args += ["--kit", "nokit"]
    elif fault == "no PDK":
        env["PDK_ROOT"] = str(tmp_path / "nokit")
    elif fault == "PDK_ROOT unset":
        env.pop("PDK_ROOT", None)
    elif fault == "no ngspice":
        args += ["--ngspice", tmp_path / "nokit" / "ngspice"]
    elif fault == "ngspice fails":
        args += ["--ngspice", fake_ngspice(tmp_path, "echo 'Error: no such model'\nexit 3\n")]
    elif fault == "unparsed line":
        args += ["--ngspice", fake_ngspice(tmp_path, "echo 'Error: this is not a sweep' > sweep.txt\n")]
    elif fault == "no output":
        args += ["--ngspice", fake_ngspice(tmp_path, "exit 0\n")]
    elif fault == "jobs":
        args += ["--jobs", 0]

    done = cadris(*args, env=env)
    print(f"{fault}: exit {done.returncode}, {done.stderr.strip()}")

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("cadris gmid: ") and key in lines[0], done.stderr
    assert not out.exists()
