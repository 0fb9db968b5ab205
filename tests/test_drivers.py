"""Drivers' sizes file, their sizing checks and the sar_core netlist"""

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from cadris.core import bootstrap as core_bootstrap
from cadris.core import netlist as core_netlist
from cadris.core import size as core_size
from cadris.core import sizes as core_sizes
from cadris.files import InputError
from cadris.study import settle

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "drivers.sizes.json"
NETLIST = ROOT / "cells" / "sar_core.spice"
PELGROM = ROOT / "data" / "gmid"

# The weight set of the 10-bit core, as cadris weights --bits 10 --split-msbs 2 writes it
WEIGHTS = {
    "bits": 10, "split_msbs": 2, "decisions": 11, "unit_lsb": 1,
    "groups": [256, 136, 72, 38, 20, 11, 6, 3, 2, 1], "termination": 1, "total_units": 546, "total_lsb": 546,
    "weights": [512, 272, 144, 76, 40, 22, 12, 6, 4, 2, 1], "redundancy": [68, 36, 20, 12, 8, 4, 2, 2, 0, 0, 0],
    "total_redundancy": 68, "decoder_offset": 34, "kind": "non-binary",
    "unit": {"device": "sky130_fd_pr__cap_mim_m3_1", "w_um": 2.0, "l_um": 2.0},
}

# Port order of .subckt sar_core fixed by issue 17
PORTS = ("BPA1 BPB1 BNA1 BNB1 BPA2 BPB2 BNA2 BNB2 BP3 BN3 BP4 BN4 BP5 BN5 BP6 BN6 BP7 BN7 BP8 BN8 BP9 BN9 BP10 BN10 "
         "BPT BNT VCM VREF SAMPLE DPA1 DPB1 DNA1 DNB1 DPA2 DPB2 DNA2 DNB2 DP3 DN3 DP4 DN4 DP5 DN5 DP6 DN6 DP7 DN7 DP8 DN8 "
         "DP9 DN9 DP10 DN10 DPT DNT CLK CLKB OUTP OUTN VDD VSS").split()


@pytest.fixture
def sizes():
    return copy.deepcopy(json.loads(SIZES.read_text()))


def write(folder, data):
    path = folder / "drivers.sizes.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data, indent=2))
    return path


def one_line(error):
    text = str(error.value)
    print(f"  refused: {text}")
    assert "\n" not in text
    return text


# Sizes file

def test_committed_sizes_load():
    loaded = core_sizes.load(SIZES, WEIGHTS)
    print(f"committed sizes: {len(loaded['drivers'])} driver kinds, switch {loaded['switch']['n']['w']} um")

    assert list(loaded["drivers"]) == ["split1", "split2", "group3", "group4", "small", "termination"]
    assert sorted(loaded["ports"]) == sorted(PORTS[:26])


@pytest.mark.parametrize("path, key", [
    (("drivers", "split1"), "drivers.split1"),
    (("drivers", "small", "n"), "drivers.small.n"),
    (("switch",), "switch"),
    (("bootstrap",), "bootstrap"),
    (("bootstrap", "devices", "transfer"), "bootstrap.devices.transfer"),
    (("bootstrap", "cap"), "bootstrap.cap"),
    (("inverters", "enable_p"), "inverters.enable_p"),
    (("drivers", "group3", "p", "nf"), "drivers.group3.p.nf"),
])
def test_missing_key_fails(tmp_path, sizes, path, key):
    entry = sizes
    for name in path[:-1]:
        entry = entry[name]
    del entry[path[-1]]

    with pytest.raises(InputError) as error:
        core_sizes.load(write(tmp_path, sizes), WEIGHTS)
    assert key in one_line(error)


@pytest.mark.parametrize("change, words", [
    (lambda data: data["drivers"]["split1"]["p"].update(w="wide"), "drivers.split1.p.w = 'wide'"),
    (lambda data: data["drivers"]["split1"]["p"].update(nf=2.5), "nf = 2.5"),
    (lambda data: data["drivers"]["group4"]["n"].update(w=0.8, nf=2), "finger width 0.4 um"),
    (lambda data: data["drivers"]["group4"]["n"].update(l=0.1), "l = 0.1 um"),
    (lambda data: data["drivers"]["split2"]["n"].update(nf=1, w=2.25), "same nf"),
    (lambda data: data["drivers"].update(group11={}), "drivers.group11"),
    (lambda data: data.update(unit="nm"), "unit"),
    (lambda data: data["switch"].update(p={"w": 1.0, "l": 0.15, "nf": 1}), "NMOS 'n' alone"),
    (lambda data: data["bootstrap"]["devices"].update(spare={"w": 1.0, "l": 0.15, "nf": 1}), "bootstrap.devices.spare"),
    (lambda data: data["bootstrap"]["cap"].update(w=1.99), "bootstrap.cap.w = 1.99"),
    (lambda data: data["bootstrap"]["cap"].update(l=30.01), "bootstrap.cap.l = 30.01"),
    (lambda data: data["bootstrap"]["cap"].update(w=15.234), "off the 10 nm grid"),
])
def test_garbled_value_fails(tmp_path, sizes, change, words):
    change(sizes)

    with pytest.raises(InputError) as error:
        core_sizes.load(write(tmp_path, sizes), WEIGHTS)
    assert words in one_line(error)


def test_not_json_fails(tmp_path):
    with pytest.raises(InputError) as error:
        core_sizes.load(write(tmp_path, "{\"drivers\": "), WEIGHTS)
    assert "not JSON" in one_line(error)


def test_finger_at_kit_minimum_passes(tmp_path, sizes):
    sizes["drivers"]["small"]["n"] = {"w": 0.84, "l": 0.15, "nf": 2}

    loaded = core_sizes.load(write(tmp_path, sizes), WEIGHTS)
    print(f"  small n at 0.42 um fingers: accepted, w {loaded['drivers']['small']['n']['w']}")


# Time constants against the rule

def rule_rows(settle_ns, label="own", group=1):
    """judge() on one made-up group-1 case whose plate settles in settle_ns both ways."""
    rule = settle.driver_rule(WEIGHTS)
    start = core_size.start_rule(WEIGHTS)
    step = rule["steps"][group - 1]
    fraction = step["allowance"] / step["move"] if label == "own" else start["allowance"] / start["move"]
    cases = [{"kind": "split1", "group": group, "port": "BPA1", "fractions": {label: fraction}}]
    stop = 40.0
    results = {"resistance": {"rp_split1": 1000.0, "rn_split1": 800.0},
               "steps": {f"r0_{label}": (settle_ns + core_size.CONTROL_NS + core_size.EDGE_NS / 2) * 1e-9,
                         f"f0_{label}": (settle_ns + stop / 2 + core_size.EDGE_NS / 2) * 1e-9}}
    loads = {"BPA1": {"load_fF": 1000.0}}
    return core_size.judge(cases, results, loads, stop)[0]


@pytest.mark.parametrize("label, available", [("own", settle.AVAILABLE_NS), ("start", core_size.START_NS)])
def test_tau_just_inside_passes(label, available):
    row = rule_rows(available * 0.999, label)
    print(f"  {label}: tau {row['tau_ns']:.4f} ns against {row['tau_max_ns']:.4f} ns, ok {row['ok']}")

    assert row["ok"]
    assert row["tau_ns"] < row["tau_max_ns"]


@pytest.mark.parametrize("label, available", [("own", settle.AVAILABLE_NS), ("start", core_size.START_NS)])
def test_tau_just_past_fails(label, available):
    row = rule_rows(available * 1.001, label)
    print(f"  {label}: tau {row['tau_ns']:.4f} ns against {row['tau_max_ns']:.4f} ns, ok {row['ok']}")

    assert not row["ok"]
    assert row["tau_ns"] > row["tau_max_ns"]


def test_group_one_limit_from_rule():
    row = rule_rows(5.0)
    print(f"  group 1: n_tau {row['n_tau']:.3f}, tau_max {row['tau_max_ns']:.3f} ns")

    assert row["n_tau"] == pytest.approx(math.log(256 / 17.5))
    assert row["tau_max_ns"] == pytest.approx(11.0 / math.log(256 / 17.5))
    assert row["tau_rc_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(4.0, 3.0), (3.0, 4.0)])
def test_kind_takes_least_limit(first, second):
    rule = {"steps": [{"step": 5, "tau_max_ns": first}, {"step": 6, "tau_max_ns": second}]}
    data = dict(WEIGHTS, groups=[256, 136, 72, 38, 20, 11], termination=1)
    found = core_size.aims(data, rule, {"tau_max_ns": 9.0})["small"]
    print(f"  limits {first} and {second} ns: aim from {found['set_by']}, {found['tau_max_ns']} ns")

    assert found["tau_max_ns"] == min(first, second)
    assert found["set_by"] == ("group 6" if second < first else "group 5")


def test_committed_derivation_meets_rule(sizes):
    rows = [row for kind in sizes["derivation"]["kinds"].values() for row in kind["steps"]]
    worst = max(rows, key=lambda row: row["tau_ns"] / row["tau_max_ns"])
    print(f"  {len(rows)} steps; closest {worst['case']}: {worst['tau_ns']} ns of {worst['tau_max_ns']} ns")

    assert rows
    assert all(row["ok"] and row["tau_ns"] <= row["tau_max_ns"] for row in rows)
    assert sizes["derivation"]["switch"]["settle_ns"] <= sizes["derivation"]["switch"]["period_ns"]
    for name, figures in sizes["derivation"]["switch"]["at"].items():
        print(f"  switch at {name}: G at VCM + {figures['boost_share']} VDD, gap {figures['gap_ns']} ns, "
              f"stress {figures['stress_v']:+} V")
        assert figures["boost_share"] >= core_bootstrap.BOOST_SHARE
        assert figures["gap_ns"] >= core_bootstrap.OPEN_GAP_NS
        assert figures["stress_v"] <= core_bootstrap.STRESS_V
        assert figures["settle_ns"] <= sizes["derivation"]["switch"]["period_ns"]


# Helpers of the sizing

def test_pair_rounds_up_to_common_fingers():
    pair = core_size.pair_for(4.3, 1.45, 2.0)
    print(f"  4.3/1.45 um: {pair}")

    assert pair["p"]["nf"] == pair["n"]["nf"] == 3
    assert pair["p"]["w"] == pytest.approx(4.35)
    assert pair["n"]["w"] == pytest.approx(1.5)
    assert core_size.pair_for(0.1, 0.1, 2.0)["n"]["w"] == pytest.approx(0.42)


def test_ground_caps_read_suffixes(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text("* test\nC1 BPA1 VSS 2.5f\nC2 BPA1 TOPP 1e-12\nC3 BPB1 BPA1 3.0e-16\n")
    caps = core_size.ground_caps(path, ["BPA1", "BPB1"])
    print(f"  {caps}")

    assert caps["BPA1"] == pytest.approx(2.8)
    assert caps["BPB1"] == pytest.approx(0.3)


def test_ground_caps_garbled_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text("C1 BPA1 VSS big\n")
    with pytest.raises(InputError) as error:
        core_size.ground_caps(path, ["BPA1"])
    assert "line 1" in one_line(error)


def test_kit_sigma_of_both_devices():
    n = core_size.kit_sigma_vt("nfet_01v8", 1.0, 1.0, PELGROM)
    p = core_size.kit_sigma_vt("pfet_01v8", 4.0, 1.0, PELGROM)
    print(f"  nfet 1 x 1 um: {n:.3f} mV, pfet 4 x 1 um: {p:.3f} mV")

    assert n == pytest.approx(3.356 * 1.0 * 1.0 * 1.0 * (0.008 * 8 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 + 0.999), rel=1e-6)
    assert p == pytest.approx(5.856 / 2.0, rel=1e-6)


def test_kit_sigma_garbled_fails(tmp_path):
    record = json.loads((PELGROM / "pelgrom.json").read_text())
    record["devices"]["nfet_01v8"]["expressions"]["delvto"] = "{swx_vth*__import__('os')}"
    (tmp_path / "pelgrom.json").write_text(json.dumps(record))
    with pytest.raises(InputError) as error:
        core_size.kit_sigma_vt("nfet_01v8", 1.0, 1.0, tmp_path)
    one_line(error)


# Netlist

def subckt_ports(text, name):
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"no .subckt {name}")


def test_netlist_port_order():
    ports = subckt_ports(NETLIST.read_text(), "sar_core")
    print(f"  sar_core: {len(ports)} ports, {ports[:3]} ... {ports[-3:]}")

    assert ports == PORTS
    assert core_netlist.ports(WEIGHTS) == PORTS


def test_netlist_instances():
    text = NETLIST.read_text()
    body = text[text.index(".subckt sar_core"):]
    drivers = [line.split() for line in body.splitlines() if line.startswith("Xdriver_")]
    print(f"  {len(drivers)} drivers")

    assert "Xcomparator TOPP TOPN CLK CLKB OUTP OUTN VDD VSS comparator" in body
    assert len(drivers) == 26
    assert all(fields[1] == "D" + fields[2][1:] for fields in drivers)
    assert "Xbootstrap SAMPLE sample_b enable_n VCM gate VDD VSS sar_bootstrap" in body
    assert "Xswitch_p TOPP VCM gate VSS sar_switch" in body
    assert "Xswitch_n TOPN VCM gate VSS sar_switch" in body


def test_bootstrap_netlist_has_every_device():
    text = NETLIST.read_text()
    body = text[text.index(".subckt sar_bootstrap"):]
    body = body[:body.index(".ends")]
    names = sorted(line.split()[0][2:] for line in body.splitlines() if line.startswith("XM"))
    print(f"  bootstrap devices: {' '.join(names)}")

    assert names == sorted(core_sizes.BOOTSTRAP)
    assert "XCboot top bottom sky130_fd_pr__cap_mim_m3_1" in body
    # Every PMOS sits in the well on the capacitor's top
    for line in body.splitlines():
        if "pfet_01v8" in line:
            assert line.split()[4] == "top", line


def test_generator_equals_committed(tmp_path):
    command = [sys.executable, "-m", "cadris.cli", "schematic", "sar_core", "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"  {done.stdout.strip()}")

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sar_core.spice").read_text() == NETLIST.read_text()


def test_generator_bad_sizes_writes_nothing(tmp_path, sizes):
    del sizes["drivers"]["termination"]
    path = write(tmp_path, sizes)
    out = tmp_path / "out"
    command = [sys.executable, "-m", "cadris.cli", "schematic", "sar_core", "--sizes", str(path), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")

    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "drivers.termination" in done.stderr
    assert not (out / "sar_core.spice").exists()


# Sizing command's inputs

def size_command(tmp_path, *extra):
    out = tmp_path / "sizes.json"
    command = [sys.executable, "-m", "cadris.cli", "size", "drivers", "--out", str(out), "--work", str(tmp_path / "work"), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    return done, out


def test_size_missing_caps_fails(tmp_path):
    done, out = size_command(tmp_path, "--caps", str(tmp_path / "none.json"))

    assert done.returncode != 0 and done.stderr.count("\n") == 1
    assert "none.json" in done.stderr
    assert not out.exists()


def test_size_caps_of_another_extraction_fails(tmp_path):
    caps = json.loads((ROOT / "data" / "cdac_caps.json").read_text())
    caps["netlist_sha256"] = "0" * 64
    (tmp_path / "caps.json").write_text(json.dumps(caps))
    netlist = tmp_path / "cdac.spice"
    netlist.write_text("* stand-in\n")
    done, out = size_command(tmp_path, "--caps", str(tmp_path / "caps.json"), "--netlist", str(netlist))

    assert done.returncode != 0 and "another extraction" in done.stderr
    assert not out.exists()


def test_size_one_sample_fails(tmp_path):
    done, out = size_command(tmp_path, "--samples", "1")

    assert done.returncode != 0 and "--samples" in done.stderr
    assert not out.exists()


# Drawn cells

def test_cell_tracks_apart():
    sys.path.insert(0, str(ROOT / "layout"))
    import drivers as drawn

    _layout, cells = drawn.build(SIZES, ROOT / "build" / "w10.json")
    for name, cell in cells.items():
        boxes = [(net, port["box"]) for net, port in cell.ports.items()]
        for index, (net, box) in enumerate(boxes):
            for other, second in boxes[index + 1:]:
                apart = box[2] + 0.14 <= second[0] or second[2] + 0.14 <= box[0] or box[3] + 0.14 <= second[1] or second[3] + 0.14 <= box[1]
                assert apart, f"{name}: tracks {net} and {other} touch"
        print(f"  {name}: {len(boxes)} tracks apart, {cell.right - cell.left:.2f} um x {cell.height:.2f} um")


# Drawn cells at other sizes

PATCH = ROOT / "tests" / "faults" / "driver_weak.patch"


def narrowest(folder, sizes):
    """Every driver at the kit's narrowest finger, one finger each."""
    for kind in sizes["drivers"]:
        sizes["drivers"][kind] = {side: {"w": core_sizes.MIN_FINGER_W, "l": 0.15, "nf": 1} for side in ("p", "n")}
    return write(folder, sizes)


def patched(folder, sizes):
    """The sizes file as the weak-driver fault leaves it."""
    out = folder / "drivers.sizes.json"
    done = subprocess.run(["patch", "-s", "-o", str(out), str(SIZES), str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


@pytest.mark.parametrize("make", [narrowest, patched])
def test_other_sizes_drawn_clean(tmp_path, sizes, make):
    import klayout.db as db

    path = make(tmp_path, sizes)
    loaded = core_sizes.load(path, WEIGHTS)
    gds = tmp_path / "drivers.gds"
    runs = [("drivers.py", ["--gds", str(gds)]),
            ("sar_core.py", ["--drivers", str(gds), "--gds", str(tmp_path / "sar_core.gds")])]
    for script, extra in runs:
        done = subprocess.run([sys.executable, str(ROOT / "layout" / script), "--sizes", str(path), *extra],
                              cwd=ROOT, capture_output=True, text=True)
        print(f"  {script}: {done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr.strip()}")
        assert done.returncode == 0, done.stderr
    print(f"  split1 at {loaded['drivers']['split1']['p']['w']} / {loaded['drivers']['split1']['n']['w']} um")

    # Check that the column's lines land inside every driver's tracks of their nets
    record = json.loads(gds.with_suffix(".json").read_text())
    for name, cell in record["cells"].items():
        if name.startswith("sar_driver_"):
            for net in ("VSS", "VREF", "ENP", "ENN"):
                box, x = cell["ports"][net]["box"], record["column_lines"][net]
                assert box[0] + 0.185 <= x <= box[2] - 0.185, f"{name}: the {net} line at {x} um misses {box}"

    # Check the cuts of every drawn cell against the kit's spacing
    layout = db.Layout()
    layout.read(str(gds))
    for cell in layout.each_cell():
        for layer, space in (((66, 44), 0.17), ((67, 44), 0.19)):
            cuts = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
            close = cuts.space_check(round(space / layout.dbu))
            assert close.is_empty(), f"{cell.name}: {close.count()} pairs of {layer} closer than {space} um"


# Order of the enables

def enable_times(sample_b, enable_n, enable_p):
    """Crossing times (s) of the enables' deck for delays (ns) after SAMPLE falls at 1 ns."""
    return {"t_sample": 1e-9, "t_sample_b": (1 + sample_b) * 1e-9, "t_enable_n": (1 + enable_n) * 1e-9,
            "t_enable_p": (1 + enable_p) * 1e-9}


def test_enables_just_inside_budget_pass():
    budget = core_size.SAMPLE_TO_DECISION_NS - core_size.START_NS
    order = core_size.enable_order(enable_times(0.2, 0.6, budget * 0.999))
    print(f"  enable_p at {order['delays_ns']['enable_p']:.4f} ns of {order['budget_ns']:g} ns: ok {order['ok']}")

    assert order["ok"]


@pytest.mark.parametrize("enable_n, enable_p", [(0.6, 1.001), (1.001, 1.001)])
def test_enables_just_past_budget_fail(enable_n, enable_p):
    order = core_size.enable_order(enable_times(0.2, enable_n, enable_p))
    print(f"  enable_n {enable_n} ns, enable_p {enable_p} ns: ok {order['ok']}")

    assert not order["ok"]


@pytest.mark.parametrize("enable_n, enable_p, ok", [(0.6, 0.8, True), (0.8, 0.6, False)])
def test_pull_up_first_fails(enable_n, enable_p, ok):
    order = core_size.enable_order(enable_times(0.2, enable_n, enable_p))
    print(f"  enable_n {enable_n} ns, enable_p {enable_p} ns: ok {order['ok']}")

    assert order["ok"] == ok


def test_driver_before_switch_opens_fails():
    order = core_size.enable_order(enable_times(0.7, 0.6, 0.8))
    print(f"  sample_b 0.7 ns after the NMOS enable's 0.6 ns: ok {order['ok']}")

    assert not order["ok"]


def test_committed_enables_meet_budget(sizes):
    enables = sizes["derivation"]["enables"]
    delays = enables["delays_after_sample_ns"]
    print(f"  sample_b {delays['sample_b']} ns, enable_n {delays['enable_n']} ns, enable_p {delays['enable_p']} ns "
          f"of {enables['budget_ns']} ns")

    assert delays["sample_b"] < delays["enable_n"] <= delays["enable_p"] <= enables["budget_ns"]
    assert list(sizes["inverters"]) == list(core_sizes.INVERTERS)


def test_netlist_enable_chain():
    body = NETLIST.read_text()
    chain = [line.split()[:3] for line in body.splitlines() if line.startswith(("Xsample ", "Xdelay ", "Xenable_"))]
    print(f"  {chain}")

    assert chain == [["Xsample", "SAMPLE", "sample_b"], ["Xdelay", "sample_b", "sample_d"],
                     ["Xenable_n", "sample_d", "enable_n"], ["Xenable_p", "enable_n", "enable_p"]]


# Bootstrap of the top-plate switches

def corner(name="ss_hot", vdd=1.62):
    return core_bootstrap_corner(name, vdd)


def core_bootstrap_corner(name, vdd):
    from cadris.comparator.gmid import Corner
    return Corner(name, "ss", vdd, 125.0)


def test_capacitor_for_the_aim_by_hand():
    # A 500 fF capacitor that lifts G from VSS to 2.0 V at 1.62 V and VCM 0.81 V shares its charge with
    # 500 (2.43 - 2.0) / 2.0 = 107.5 fF on G; the aim, G = 0.81 + 0.82 * 1.62 = 2.1384 V, then needs
    # 107.5 * 2.1384 / (2.43 - 2.1384) = 788.3 fF.
    found = core_bootstrap.grown_cap_fF(500.0, corner(), 2.0)
    print(f"  capacitor for the aim: {found:.1f} fF")
    assert found == pytest.approx(788.3, rel=1e-3)


@pytest.mark.parametrize("gate_v, larger", [(1.9, True), (2.3, False)])
def test_capacitor_grows_or_shrinks_with_the_boost(gate_v, larger):
    found = core_bootstrap.grown_cap_fF(500.0, corner(), gate_v)
    print(f"  G at {gate_v} V: {found:.1f} fF")
    assert (found > 500.0) == larger


@pytest.mark.parametrize("gate_v", [0.0, 2.43, float("nan")])
def test_capacitor_from_an_impossible_gate_fails(gate_v):
    with pytest.raises(InputError) as error:
        core_bootstrap.grown_cap_fF(500.0, corner(), gate_v)
    assert "ss_hot" in one_line(error)


def test_capacitor_side_just_inside_and_past_the_kit():
    ca, dw = 2e-15, 0.15
    largest = ca * (core_sizes.CAP_SIDE[1] + dw) ** 2 * 1e15
    inside = core_bootstrap.cap_for(largest * 0.999, ca, dw, 1.0)
    print(f"  {largest * 0.999:.0f} fF: side {inside['w']} um")
    assert inside["w"] <= core_sizes.CAP_SIDE[1]
    with pytest.raises(InputError) as error:
        core_bootstrap.cap_for(largest * 1.01, ca, dw, 1.0)
    assert "side" in one_line(error)


def judged(gate_v=2.2, open_at=33.30e-9, enable_at=33.55e-9, across=(1.6, 1.65)):
    values = {"gate_high": gate_v, "vth_on": 0.75, "gds_on": 1 / 150.0, "t_fall": 33.05e-9, "t_open": open_at,
              "t_enable": enable_at, "t_settle_p": 12e-9, "t_settle_n": 11e-9}
    pairs = [("g", "vcm"), ("s", "bottom")]
    values.update({f"across{index}": value for index, value in enumerate(across)})
    return core_bootstrap.judge(corner(), values, pairs)


def test_bootstrap_figures_by_hand():
    figures = judged()
    print(f"  {figures}")
    assert figures["boost_share"] == pytest.approx((2.2 - 0.81) / 1.62)
    assert figures["settle_ns"] == pytest.approx(12.0 - core_bootstrap.KICK_NS)
    assert figures["open_ns"] == pytest.approx(0.25)
    assert figures["gap_ns"] == pytest.approx(0.25)
    assert figures["r_on_ohm"] == pytest.approx(150.0)
    assert not figures["problems"]


@pytest.mark.parametrize("change, words", [
    ({"gate_v": 0.81 + (core_bootstrap.BOOST_SHARE - 0.001) * 1.62}, "VDD, below"),
    ({"enable_at": 33.30e-9 + (core_bootstrap.OPEN_GAP_NS - 0.001) * 1e-9}, "before the NMOS enable"),
    ({"across": (1.6, 1.62 + core_bootstrap.STRESS_V + 0.001)}, "above the supply"),
])
def test_bootstrap_just_past_each_limit_fails(change, words):
    figures = judged(**change)
    print(f"  problems: {figures['problems']}")
    assert len(figures["problems"]) == 1 and words in figures["problems"][0]


@pytest.mark.parametrize("change", [
    {"gate_v": 0.81 + (core_bootstrap.BOOST_SHARE + 0.001) * 1.62},
    {"enable_at": 33.30e-9 + (core_bootstrap.OPEN_GAP_NS + 0.001) * 1e-9},
    {"across": (1.6, 1.62 + core_bootstrap.STRESS_V - 0.001)},
])
def test_bootstrap_just_inside_each_limit_passes(change):
    assert not judged(**change)["problems"]


@pytest.mark.parametrize("across, pair", [((1.7, 1.65), ["g", "vcm"]), ((1.65, 1.7), ["s", "bottom"])])
def test_bootstrap_names_the_worst_pair_in_either_order(across, pair):
    figures = judged(across=across)
    print(f"  {across}: {figures['stress_pair']} at {figures['stress_v']:+.3f} V")
    assert figures["stress_pair"] == pair
    assert figures["stress_v"] == pytest.approx(1.7 - 1.62)


def test_plates_that_never_settle_give_no_time():
    values = {"gate_high": 2.2, "vth_on": 0.75, "gds_on": 1e-3, "t_fall": 33.05e-9, "t_open": 33.3e-9,
              "t_enable": 33.6e-9, "t_settle_p": 12e-9, "across0": 1.0}
    figures = core_bootstrap.judge(corner(), values, [("g", "vcm")])
    print(f"  settle {figures['settle_ns']}")
    assert math.isinf(figures["settle_ns"])


def test_opening_leaves_no_gate_floating(sizes):
    lines = core_size.opening(sizes["inverters"]["sample"], sizes["bootstrap"], sizes["switch"], 5650.0, "0")
    driven = {"s", "cm", "vdd", "0"}
    gates, others = set(), set()
    for line in lines:
        words = line.split()
        if words[0].startswith("XM"):
            drain, gate, source, bulk = words[1:5]
            gates.add(gate)
            others |= {drain, source, bulk}
        else:
            others |= set(words[1:3])
    floating = sorted(gates - others - driven)
    print(f"  gates {sorted(gates)}, floating {floating}")
    assert not floating
