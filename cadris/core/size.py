"""Sizing of the bottom-plate drivers, top-plate switches and inverters"""

import hashlib
import json
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cadris.array.cdac import read_weights
from cadris.comparator import gmid
from cadris.core import bootstrap as core_bootstrap
from cadris.core import netlist as core_netlist
from cadris.core import sizes as core_sizes
from cadris.files import InputError, read_json, read_text, write_atomic
from cadris.study import settle

LENGTH = 0.15

# Aims: every group's time constant at most this share of its limit
TAU_MARGIN = 0.9
# SAMPLE falls 8 ns before the first decision; the switches need about 1 ns to open and the enables to
# turn on, which leaves 7 ns for the start step that every driver takes at once
START_NS = 7.0
# What sar_core adds to a bottom plate beyond the array (the driver's diffusion and its route), the
# largest that the extracted block showed (group 1, 60 to 65 fF)
ROUTE_FF = 65.0
DRIVER_FINGER_MAX = 2.0
FINGER_STEP = 0.05

# Top-plate switch: the largest kick of a new sample must settle within one clock period at the slower of
# SWITCH_CORNERS. The bootstrap is checked at the other corners of the sign-off as well, because the
# supply is highest and the enables fastest at ff_cold.
SWITCH_ACCURACY_LSB = 0.1
SWITCH_CORNERS = ("ss_hot", "ss_cold")
CHECK_CORNERS = ("tt", "ff_cold", "sf", "fs")
# Edges of the inverters' loads, as a time constant at the sizing corner, to start with. It shrinks
# while the enables turn on too late for the start step.
INVERTER_TAU_NS = 0.2
INVERTER_FINGER_MAX = 2.0
# Wiring of the inverters' outputs in sar_core beyond the gates that they drive, the most that the
# extracted block showed on each net
ENABLE_WIRE_FF = 86.0
DELAY_WIRE_FF = 5.0
SAMPLE_WIRE_FF = 53.0
# SAMPLE falls this long before decision 1; what the enables leave of it is the start step's time
SAMPLE_TO_DECISION_NS = 8.0

# Each row is scaled until its slowest step uses between LOWEST_FILL and all of its time, aiming at FILL
ROUNDS = 8
FILL = 0.85
# Largest growth of a row in one round, for a switch whose plates did not settle at all
GROWTH_MAX = 3.0
LOWEST_FILL = 0.7
STEP_NS = 0.01
CONTROL_NS = 1.0
EDGE_NS = 0.05

# Charge-injection mismatch of the two switches, measured at tt
MISMATCH_CORNER = "tt"
MISMATCH_SEED = 1
SAMPLE_RISE_NS = 2.0
SAMPLE_FALL_NS = 12.0
SAMPLE_EDGE_NS = 0.1
MISMATCH_READ_NS = 16.0

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# Loads

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def ground_caps(path, names):
    """Capacitance (fF) of each named net to every net but the top plates, from an extracted netlist."""
    caps = {name: 0.0 for name in names}
    for number, line in enumerate(read_text(path, "extracted netlist").splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][:1].upper() == "C" or len(fields) < 4:
            continue
        try:
            value = spice_number(fields[3]) * 1e15
        except ValueError:
            raise InputError(f"{path}: line {number}: capacitance {fields[3]!r} is not a number") from None
        first, second = fields[1], fields[2]
        for net, other in ((first, second), (second, first)):
            if net in caps and other not in ("TOPP", "TOPN"):
                caps[net] += value
    return caps


def read_caps(path, names):
    caps = read_json(path, "capacitance file")
    try:
        ports = {name: float(caps["ports"][name]["own_fF"]) for name in names}
        tops = {side: float(caps["tops"][f"TOP{side}"]["total_fF"]) for side in "PN"}
        bottoms = {side: float(caps["tops"][f"TOP{side}"]["own_bottom_fF"]) for side in "PN"}
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: key {error} is missing or not a number") from None
    return caps, ports, tops, bottoms


def loads(data, caps_path, netlist_path):
    """Per bottom-plate port: the series capacitance through its top plate, the ground capacitance
    and the total that its driver sees (fF)."""
    names = core_sizes.bottom_ports(data)
    caps, own, tops, _bottoms = read_caps(caps_path, names)
    digest = hashlib.sha256(Path(netlist_path).read_bytes()).hexdigest() if Path(netlist_path).is_file() else None
    if digest is None:
        raise InputError(f"{netlist_path}: no such extracted netlist (signoff extract signoff/sar_core.toml cdac)")
    if caps.get("netlist_sha256") not in (None, digest):
        raise InputError(f"{caps_path}: was taken from another extraction than {netlist_path} (netlist_sha256 differs); run make caps")
    ground = ground_caps(netlist_path, names)
    result = {}
    for name in names:
        top = tops[name[1]]
        series = own[name] * (top - own[name]) / top
        result[name] = {"own_fF": own[name], "top_fF": top, "series_fF": series, "ground_fF": ground[name],
                        "route_fF": ROUTE_FF, "load_fF": series + ground[name] + ROUTE_FF}
    return result, digest


# Aims

def start_rule(data):
    """The step that every driver takes when SAMPLE falls is seen first by decision 1."""
    allowance = max(data["redundancy"][0] / 2 - settle.COMPARATOR_LSB, settle.FLOOR_LSB)
    n_tau = math.log(data["total_units"] / allowance)
    return {"move": data["total_units"], "allowance": allowance, "n_tau": n_tau, "tau_max_ns": START_NS / n_tau}


def group_of(port):
    digits = re.sub(r"\D", "", port)
    return int(digits) if digits else None


def aims(data, rule, start):
    """Per kind: the groups it drives, its aim (ns) and the limit that sets it."""
    kinds = core_sizes.driver_kinds(data)
    steps = {step["step"]: step for step in rule["steps"]}
    result = {}
    for kind, names in kinds.items():
        groups = sorted({group_of(name) for name in names if group_of(name) is not None})
        limits = [(steps[group]["tau_max_ns"], f"group {group}") for group in groups if group in steps]
        limits.append((start["tau_max_ns"], "start step"))
        tau_max, reason = min(limits)
        result[kind] = {"groups": groups, "ports": names, "tau_max_ns": tau_max, "set_by": reason,
                        "aim_ns": TAU_MARGIN * tau_max}
    return result


# Devices

def snap_up(value, step=FINGER_STEP):
    return math.ceil(value / step - 1e-9) * step


def pair_for(w_p, w_n, finger_max):
    """Equal finger counts for both rows, fingers on the 50 nm grid and at least the kit's 0.42 um."""
    nf = max(1, math.ceil(max(w_p, w_n) / finger_max - 1e-9))
    pair = {}
    for side, width in (("p", w_p), ("n", w_n)):
        finger = max(core_sizes.MIN_FINGER_W, snap_up(width / nf))
        pair[side] = {"w": round(finger * nf, 4), "l": LENGTH, "nf": nf}
    return pair


def scaled(pair, factor, finger_max):
    return pair_for(pair["p"]["w"] * factor, pair["n"]["w"] * factor, finger_max)


def needs_change(ratio, size):
    """A row is resized when it misses its time, or uses too little of it and is not already the smallest."""
    smallest = size["w"] / size["nf"] <= core_sizes.MIN_FINGER_W + 1e-9 and size["nf"] == 1
    return ratio > 1.0 or (ratio < LOWEST_FILL and not smallest)


# Decks

def header(library, process, corner):
    return f".lib {library} {process}\n.temp {corner.temp:g}\n.param vdd = {corner.vdd:g}\n"


def resistance_deck(library, corner, drivers, switch, inverters):
    """On-resistance of every driver's stacks near either rail, of the switch at VCM with its gate at the
    least boost, and of each inverter's devices, from 10 mV across each at DC."""
    lines = [f"* On-resistance at {corner.name}", header(library, corner.process, corner).rstrip(), "Vdd vdd 0 {vdd}",
             "Vlow low 0 0.01", "Vhigh high 0 {vdd - 0.01}", "Vcm cm 0 {vdd / 2}", "Vcm2 cm2 0 {vdd / 2 + 0.01}",
             f"Vboost boost 0 {{vdd / 2 + {core_bootstrap.BOOST_SHARE:g} * vdd}}"]
    measures = []
    for kind, pair in drivers.items():
        lines.append(core_netlist.device(f"Mpd_{kind}", "pfet_01v8", f"mp_{kind}", "0", "vdd", "vdd", pair["p"]))
        lines.append(core_netlist.device(f"Mpe_{kind}", "pfet_01v8", f"ph_{kind}", "0", f"mp_{kind}", "vdd", pair["p"]))
        lines.append(f"Vp_{kind} ph_{kind} high 0")
        lines.append(core_netlist.device(f"Mne_{kind}", "nfet_01v8", f"nl_{kind}", "vdd", f"mn_{kind}", "0", pair["n"]))
        lines.append(core_netlist.device(f"Mnd_{kind}", "nfet_01v8", f"mn_{kind}", "vdd", "0", "0", pair["n"]))
        lines.append(f"Vn_{kind} nl_{kind} low 0")
        measures += [f"let rp_{kind} = 0.01 / abs(i(vp_{kind}))", f"let rn_{kind} = 0.01 / abs(i(vn_{kind}))"]
    lines.append(core_netlist.device("Msn", "nfet_01v8", "sw", "boost", "cm", "0", switch["n"]))
    lines.append("Vsw sw cm2 0")
    measures.append("let r_switch = 0.01 / abs(i(vsw))")
    for name, pair in inverters.items():
        lines.append(core_netlist.device(f"Mip_{name}", "pfet_01v8", f"ip_{name}", "0", "vdd", "vdd", pair["p"]))
        lines.append(f"Vip_{name} ip_{name} high 0")
        lines.append(core_netlist.device(f"Min_{name}", "nfet_01v8", f"in_{name}", "vdd", "0", "0", pair["n"]))
        lines.append(f"Vin_{name} in_{name} low 0")
        measures += [f"let rp_inv_{name} = 0.01 / abs(i(vip_{name}))", f"let rn_inv_{name} = 0.01 / abs(i(vin_{name}))"]
    names = [measure.split()[1] for measure in measures]
    lines += [".control", "op", *measures, *[f"echo \"{name} = $&{name}\"" for name in names], ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def step_deck(library, corner, drivers, cases, stop_ns):
    """Each case: its kind's driver on the series capacitance of its group and the group's ground
    capacitance, stepped once each way by its control. The control falls at 1 ns (the plate rises) and
    rises at stop_ns / 2 (the plate falls). Measures the last time the plate crosses each threshold."""
    vdd = corner.vdd
    lines = [f"* Driver steps at {corner.name}", header(library, corner.process, corner).rstrip(), "Vdd vdd 0 {vdd}",
             "Ven_p enp 0 0", "Ven_n enn 0 {vdd}",
             f"Vd d 0 pwl(0 {vdd:g} {CONTROL_NS:g}n {vdd:g} {CONTROL_NS + EDGE_NS:g}n 0 {stop_ns / 2:g}n 0 "
             f"{stop_ns / 2 + EDGE_NS:g}n {vdd:g})"]
    measures = []
    for index, case in enumerate(cases):
        pair = drivers[case["kind"]]
        node = f"b{index}"
        lines.append(core_netlist.device(f"Mpd{index}", "pfet_01v8", f"mp{index}", "d", "vdd", "vdd", pair["p"]))
        lines.append(core_netlist.device(f"Mpe{index}", "pfet_01v8", node, "enp", f"mp{index}", "vdd", pair["p"]))
        lines.append(core_netlist.device(f"Mne{index}", "nfet_01v8", node, "enn", f"mn{index}", "0", pair["n"]))
        lines.append(core_netlist.device(f"Mnd{index}", "nfet_01v8", f"mn{index}", "d", "0", "0", pair["n"]))
        lines.append(f"Cs{index} {node} t{index} {case['series_source_fF']:.6g}f")
        lines.append(f"Ct{index} t{index} 0 {case['top_rest_fF']:.6g}f")
        lines.append(f"Cg{index} {node} 0 {case['ground_fF']:.6g}f")
        for label, fraction in case["fractions"].items():
            rise, fall = f"r{index}_{label}", f"f{index}_{label}"
            lines.append(f".meas tran {rise} when v({node}) = {vdd * (1 - fraction):.9g} rise=last")
            lines.append(f".meas tran {fall} when v({node}) = {vdd * fraction:.9g} fall=last")
            measures += [rise, fall]
    lines += [f".tran {STEP_NS:g}n {stop_ns:g}n", ".end"]
    return "\n".join(lines) + "\n", measures


def enables_deck(library, corner, inverters, gates):
    """SAMPLE falling once through the chain of inverters, each output on its load less the next
    inverter's input. Measures when SAMPLE, sample_b and both enables cross half the supply."""
    half = corner.vdd / 2
    lines = [f"* Enables after SAMPLE falls at {corner.name}", header(library, corner.process, corner).rstrip(),
             "Vdd vdd 0 {vdd}",
             f"Vs sample 0 pwl(0 {corner.vdd:g} {CONTROL_NS:g}n {corner.vdd:g} {CONTROL_NS + SAMPLE_EDGE_NS:g}n 0)"]
    chain = [("sample", "sample", "sample_b"), ("delay", "sample_b", "sample_d"),
             ("enable_n", "sample_d", "enable_n"), ("enable_p", "enable_n", "enable_p")]
    for index, (name, source, node) in enumerate(chain):
        pair = inverters[name]
        lines.append(core_netlist.device(f"M{name}_n", "nfet_01v8", node, source, "0", "0", pair["n"]))
        lines.append(core_netlist.device(f"M{name}_p", "pfet_01v8", node, source, "vdd", "vdd", pair["p"]))
        following = gates(inverters[chain[index + 1][0]]) if index + 1 < len(chain) else 0.0
        lines.append(f"C{name} {node} 0 {pair['load_fF'] - following:.6g}f")
    lines += [f".meas tran t_sample when v(sample) = {half:.9g} fall=1",
              f".meas tran t_sample_b when v(sample_b) = {half:.9g} rise=1",
              f".meas tran t_enable_n when v(enable_n) = {half:.9g} rise=1",
              f".meas tran t_enable_p when v(enable_p) = {half:.9g} fall=1",
              f".tran {STEP_NS / 10:g}n {CONTROL_NS + SAMPLE_TO_DECISION_NS:g}n", ".end"]
    return "\n".join(lines) + "\n", ["t_sample", "t_sample_b", "t_enable_n", "t_enable_p"]


def enable_order(times):
    """Delays (ns) of sample_b and both enables after SAMPLE, and whether the switches open first, the
    NMOS enable comes no later than the PMOS one and both leave the start step its time."""
    delays = {name[2:]: (times[name] - times["t_sample"]) * 1e9 for name in ("t_sample_b", "t_enable_n", "t_enable_p")}
    budget = SAMPLE_TO_DECISION_NS - START_NS
    latest = max(delays["enable_n"], delays["enable_p"])
    ok = delays["sample_b"] < delays["enable_n"] <= delays["enable_p"] and latest <= budget
    return {"delays_ns": delays, "budget_ns": budget, "ok": ok}


def opening(inverter, bootstrap, switch, top_fF, suffix=""):
    """One bootstrap with its sample inverter and its two switches, each on a top plate held at VCM. The
    NMOS enable rises only after the switches have opened, so it stays at VSS here."""
    nets = {"S": "s", "SB": f"sb{suffix}", "EN": "0", "VCM": "cm", "G": f"g{suffix}", "VDD": "vdd", "VSS": "0"}
    lines = [core_netlist.device(f"Mi{suffix}n", "nfet_01v8", f"sb{suffix}", "s", "0", "0", inverter["n"]),
             core_netlist.device(f"Mi{suffix}p", "pfet_01v8", f"sb{suffix}", "s", "vdd", "vdd", inverter["p"]),
             f"Cg{suffix} g{suffix} 0 {core_bootstrap.GATE_WIRE_FF:g}f"]
    lines += core_netlist.bootstrap_devices(bootstrap, lambda terminal: nets.get(terminal, f"{terminal}{suffix}"), suffix)
    for side in "pn":
        node = f"t{side}{suffix}"
        lines += [core_netlist.device(f"M{side}{suffix}n", "nfet_01v8", node, f"g{suffix}", "cm", "0", switch["n"]),
                  f"C{side}{suffix} {node} 0 {top_fF:.6g}f"]
    return lines


def sample_pulse(corner):
    """SAMPLE low while the bootstrap charges, high while it lifts the switches' gate, then falling."""
    vdd = corner.vdd
    return (f"Vs s 0 pwl(0 0 {SAMPLE_RISE_NS:g}n 0 {SAMPLE_RISE_NS + SAMPLE_EDGE_NS:g}n {vdd:g} {SAMPLE_FALL_NS:g}n {vdd:g} "
            f"{SAMPLE_FALL_NS + SAMPLE_EDGE_NS:g}n 0)")


def mismatch_deck(library, corner, switch, bootstrap, inverter, top_fF, samples):
    """Pairs of switches, each pair with a bootstrap and sample inverter of its own, on two top plates that
    start at VCM, closed and then opened once. Every device draws its own mismatch."""
    lines = [f"* Top-plate switch mismatch at {corner.name}, {samples} pairs; ideal sources and plates (a bench)",
             f".lib {library} {corner.process}_mm", f".option seed={MISMATCH_SEED}", f".temp {corner.temp:g}",
             f".param vdd = {corner.vdd:g}", "Vdd vdd 0 {vdd}", f"Vcm cm 0 {corner.vdd / 2:g}", sample_pulse(corner)]
    measures = []
    for index in range(samples):
        lines += opening(inverter, bootstrap, switch, top_fF, str(index))
        for side in "pn":
            lines.append(f".ic v(t{side}{index}) = {corner.vdd / 2:g}")
            lines.append(f".meas tran v{side}{index} find v(t{side}{index}) at={MISMATCH_READ_NS:g}n")
            measures.append(f"v{side}{index}")
    lines += [f".tran {STEP_NS:g}n {MISMATCH_READ_NS:g}n", ".end"]
    return "\n".join(lines) + "\n", measures


def nominal_deck(library, corner, switch, bootstrap, inverter, top_fF):
    lines = [f"* Top-plate switch charge injection at {corner.name}, nominal devices; ideal sources and plates (a bench)",
             header(library, corner.process, corner).rstrip(), "Vdd vdd 0 {vdd}", f"Vcm cm 0 {corner.vdd / 2:g}",
             sample_pulse(corner), *opening(inverter, bootstrap, switch, top_fF),
             f".ic v(tp) = {corner.vdd / 2:g}", f".meas tran top find v(tp) at={MISMATCH_READ_NS:g}n",
             f".tran {STEP_NS:g}n {MISMATCH_READ_NS:g}n", ".end"]
    return "\n".join(lines) + "\n", ["top"]


# Runs

def run_decks(ngspice, work, decks, jobs, optional=()):
    """Run {name: (deck, measures)} in parallel, one thread each, and read the printed values. A measure
    named in optional may be missing."""
    runs = [gmid.Job(name, Path(work) / name, deck, ()) for name, (deck, _measures) in decks.items()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(lambda job: gmid.run_job(ngspice, job), runs))
    results = {}
    for job, code, (name, (_deck, measures)) in zip(runs, codes, decks.items()):
        log = job.folder / "run.log"
        if code != 0:
            raise InputError(f"ngspice failed on {name} (exit {code}); see {log}")
        values = {}
        for line in read_text(log, "ngspice log", errors="replace").splitlines():
            match = VALUE.match(line)
            if match and match.group(1) in measures:
                values[match.group(1)] = float(match.group(2))
        missing = [measure for measure in measures if measure not in values and measure not in optional]
        if missing:
            raise InputError(f"ngspice gave no {missing[0]} in {name}; see {log}")
        results[name] = values
    return results


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def kit_sigma_vt(device, w, l, tables):
    """The kit's threshold sigma (mV) of one device of total width w and length l, from its own
    expression with every corner shift at zero and the mismatch draw at one sigma."""
    path = Path(tables) / "pelgrom.json"
    record = read_json(path, "Pelgrom file")
    try:
        expressions = record["devices"][device]["expressions"]
        text = expressions["delvto"].strip("{} ")
    except (KeyError, TypeError, AttributeError) as error:
        raise InputError(f"{path}: devices.{device} has no expression {error}") from None
    for name, value in expressions.items():
        if name != "delvto" and name in text:
            text = text.replace(name, f"({str(value).strip('{} ')})")
    text = re.sub(r"AGAUSS\(0,1\.0,1\)", "1", text, flags=re.IGNORECASE)

    def value(match):
        name = match.group(0)
        if name in ("w", "l", "sqrt"):
            return name
        if name in ("mult", "mismatch_factor", "MC_MM_SWITCH"):
            return "1"
        if name.startswith("sw_mm_"):
            return repr(float(str(expressions.get(name, "nan")).strip("{} ")))
        if name.startswith("sw_"):
            return "0"
        raise InputError(f"{path}: devices.{device}.expressions.delvto uses {name}, which has no value")

    text = re.sub(r"(?<![\d.])[A-Za-z_]\w*", value, text)
    if not re.fullmatch(r"[0-9.eE*/+\-() wlsqrtna]+", text):
        raise InputError(f"{path}: devices.{device}.expressions.delvto is not a size expression")
    result = eval(text, {"__builtins__": {}}, {"w": w, "l": l, "sqrt": math.sqrt})
    if not math.isfinite(result) or result <= 0:
        raise InputError(f"{path}: devices.{device}: the mismatch expression gives {result!r}")
    return 1e3 * result


def gate_capacitance(table, vdd, width, length=LENGTH):
    """Gate capacitance (fF) of a device of this width, on at full gate drive."""
    # The tables stop at the last 25 mV step below VDD
    gate = min(vdd, float(table["vgs_v"].max()))
    return 1e15 * width * gmid.lookup(table, length, 0.1, "cgg_per_w", ("vgs_v", gate))


# Command

def size_command(args):
    data, _unit = read_weights(args.weights)
    corners, kit = gmid.read_corners(args.limits)
    corner = gmid.corner_named(corners, args.corner, args.limits)
    typical = gmid.corner_named(corners, MISMATCH_CORNER, args.limits)
    # ss_cold is a corner of the project's sign-off file, not of the specification
    known = corners + gmid.read_corners(args.config)[0]
    switch_corners = [gmid.corner_named(known, name, args.config) for name in SWITCH_CORNERS + CHECK_CORNERS]
    corner_of = {other.name: other for other in switch_corners}
    library = gmid.kit_library(kit or gmid.KIT, os.environ.get("PDK_ROOT"))
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise InputError("ngspice: not found on PATH")
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs = {args.jobs} must be at least 1")
    if args.samples < 2:
        raise InputError(f"--samples = {args.samples} must be at least 2 for a sigma")
    jobs = args.jobs or len(os.sched_getaffinity(0))
    work = Path(args.work)

    rule = settle.driver_rule(data)
    start = start_rule(data)
    kind_aims = aims(data, rule, start)
    port_loads, digest = loads(data, args.caps, args.netlist)
    tables = {device: gmid.load_table(device, corner.name, args.tables, args.limits) for device in ("nfet_01v8", "pfet_01v8")}
    print(f"cadris size drivers: {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
          f"start step {start['n_tau']:.2f} tau in {START_NS:g} ns, tau at most {start['tau_max_ns']:.2f} ns")

    # Size from per-um resistances, then check the drawn sizes and grow any that miss
    unit = {kind: pair_for(1.0, 1.0, DRIVER_FINGER_MAX) for kind in kind_aims}
    reference, names = resistance_deck(library, corner, unit, core_bootstrap.switch_for(1.0),
                                       {name: pair_for(1.0, 1.0, 1.0) for name in core_sizes.INVERTERS})
    per_um = run_decks(ngspice, work / "round0", {"resistance": (reference, names)}, jobs)["resistance"]
    drivers = {}
    for kind, aim in kind_aims.items():
        load = max(port_loads[name]["load_fF"] for name in aim["ports"])
        resistance = aim["aim_ns"] * 1e-9 / (load * 1e-15)
        drivers[kind] = pair_for(per_um[f"rp_{kind}"] / resistance, per_um[f"rn_{kind}"] / resistance, DRIVER_FINGER_MAX)
    # The switch: a new sample kicks a plate by up to VREF C_b / C_top, which must settle to 0.1 LSB
    _caps, _own, tops, bottoms = read_caps(args.caps, [])
    top_fF = max(tops.values())
    bottom_fF = max(bottoms.values())
    kick_v = corner.vdd * bottom_fF / top_fF
    lsb_top_v = kick_v / data["total_units"]
    accuracy_v = SWITCH_ACCURACY_LSB * lsb_top_v
    switch_tau_ns = settle.PERIOD_NS / math.log(kick_v / accuracy_v)
    switch_r = switch_tau_ns * 1e-9 / (top_fF * 1e-15)
    switch = core_bootstrap.switch_for(per_um["r_switch"] / switch_r)
    ca, dw_um = core_bootstrap.mim_parameters(library, corner.process)
    gate_fF_per_um = gate_capacitance(tables["nfet_01v8"], corner.vdd, 1.0)

    inverter_tau = INVERTER_TAU_NS
    cap_fF = 0.0
    for round_number in range(1, ROUNDS + 1):
        cap = core_bootstrap.cap_for(core_bootstrap.gate_load_fF(switch, gate_fF_per_um), ca, dw_um)
        if cap_fF:
            cap = core_bootstrap.cap_for(max(cap_fF, cap["fF"]), ca, dw_um, 1.0)
        bootstrap = core_bootstrap.sizes(cap)
        inverters, gates = size_inverters(data, drivers, bootstrap, tables, corner, per_um, inverter_tau)
        devices = bootstrap["devices"]
        lumped = {"sb": inverters["sample"]["load_fF"] - sample_b_gates(bootstrap, tables, corner) - gates(inverters["delay"]),
                  "sd": inverters["delay"]["load_fF"] - gates(inverters["enable_n"]),
                  "en": inverters["enable_n"]["load_fF"] - gate_capacitance(tables["nfet_01v8"], corner.vdd, devices["reset_late"]["w"])}
        cases = step_cases(data, rule, start, kind_aims, port_loads)
        stop_ns = 2 * (settle.PERIOD_NS + 4)
        decks = {"resistance": resistance_deck(library, corner, drivers, switch, inverters),
                 "steps": step_deck(library, corner, drivers, cases, stop_ns)}
        decks["enables"] = enables_deck(library, corner, inverters, gates)
        for other in switch_corners:
            text, names, pairs = core_bootstrap.deck(header(library, other.process, other), other, switch, bootstrap,
                                                     inverters, lumped, top_fF, bottom_fF, accuracy_v * other.vdd / corner.vdd)
            decks[f"bootstrap_{other.name}"] = (text, names)
        results = run_decks(ngspice, work / f"round{round_number}", decks, jobs, core_bootstrap.MAY_FAIL)
        report = judge(cases, results, port_loads, stop_ns)
        order = enable_order(results["enables"])
        switching = {other.name: core_bootstrap.judge(other, results[f"bootstrap_{other.name}"], pairs)
                     for other in switch_corners}
        switch_ns = max(switching[name]["settle_ns"] for name in SWITCH_CORNERS)
        print(f"  round {round_number}: " + ", ".join(f"{kind} p {pair['p']['w']:g}/n {pair['n']['w']:g} um x{pair['p']['nf']}"
                                                      for kind, pair in drivers.items())
              + f"; switch {switch['n']['w']:g} um settles in {switch_ns:.2f} ns, capacitor {cap['w']:g} um; enables "
              + ", ".join(f"{name} {delay:.2f}" for name, delay in order["delays_ns"].items()) + " ns after SAMPLE")

        # Scale each row by how much of its time it uses, toward FILL of it
        changed = False
        for kind, pair in drivers.items():
            rows = [row for row in report if row["kind"] == kind]
            ratios = {"p": max(row["rise_ns"] / row["available_ns"] for row in rows),
                      "n": max(row["fall_ns"] / row["available_ns"] for row in rows)}
            factors = {side: ratio / FILL if needs_change(ratio, pair[side]) else 1.0 for side, ratio in ratios.items()}
            if factors != {"p": 1.0, "n": 1.0}:
                drivers[kind] = pair_for(pair["p"]["w"] * factors["p"], pair["n"]["w"] * factors["n"], DRIVER_FINGER_MAX)
                changed = changed or drivers[kind] != pair
        ratio = switch_ns / settle.PERIOD_NS
        if needs_change(ratio, switch["n"]):
            resized = core_bootstrap.switch_for(switch["n"]["w"] * min(ratio / FILL, GROWTH_MAX))
            changed = changed or resized != switch
            switch = resized

        # Resize the capacitor while G misses its aim, or passes it by more than BOOST_SLACK, at the worst corner
        lowest = min(switching.values(), key=lambda figures: figures["boost_share"])
        if not 0 <= lowest["boost_share"] - core_bootstrap.BOOST_AIM <= core_bootstrap.BOOST_SLACK:
            cap_fF = core_bootstrap.grown_cap_fF(cap["fF"], corner_of[lowest["corner"]], lowest["gate_v"])
            changed = True

        # Speed the inverters up while the later enable leaves the start step less than its time
        latest = max(order["delays_ns"]["enable_n"], order["delays_ns"]["enable_p"])
        if latest > order["budget_ns"]:
            inverter_tau *= FILL * order["budget_ns"] / latest
            changed = True
        if not changed:
            break
    else:
        raise InputError(f"the sizes did not settle between {LOWEST_FILL:g} and 1 of their time in {ROUNDS} rounds; see {work}")
    if not order["ok"]:
        delays = order["delays_ns"]
        raise InputError(f"the enables turn on out of order or late: sample_b {delays['sample_b']:.2f} ns, enable_n "
                         f"{delays['enable_n']:.2f} ns, enable_p {delays['enable_p']:.2f} ns after SAMPLE, against "
                         f"{order['budget_ns']:g} ns; see {work}")
    for name, figures in switching.items():
        if figures["problems"]:
            raise InputError(f"the bootstrap at {name}: {figures['problems'][0]}; see {work / f'round{round_number}' / f'bootstrap_{name}'}")
        if figures["settle_ns"] > settle.PERIOD_NS:
            raise InputError(f"the top plates at {name} settle in {figures['settle_ns']:.2f} ns, more than the "
                             f"{settle.PERIOD_NS:g} ns period; see {work}")

    # Charge injection of the chosen switch: nominal shift and the pair's mismatch
    mismatch = {"mismatch": mismatch_deck(library, typical, switch, bootstrap, inverters["sample"], top_fF, args.samples),
                "nominal": nominal_deck(library, typical, switch, bootstrap, inverters["sample"], top_fF)}
    injected = run_decks(ngspice, work / "mismatch", mismatch, jobs)
    differences = [injected["mismatch"][f"vp{index}"] - injected["mismatch"][f"vn{index}"] for index in range(args.samples)]
    spread, mean = sigma(differences)
    hand = switch_error_hand(switch, top_fF, typical, args.tables, switching[typical.name]["gate_v"])

    text = sizes_text(args, data, corner, typical, drivers, switch, bootstrap, cap, inverters, kind_aims, port_loads, digest,
                      rule, start, report, results, per_um,
                      {"kick_v": kick_v, "accuracy_v": accuracy_v, "lsb_top_v": lsb_top_v, "tau_aim_ns": switch_tau_ns,
                       "settle_ns": switch_ns, "top_fF": top_fF, "corners": switching,
                       "gate_load_fF": core_bootstrap.gate_load_fF(switch, gate_fF_per_um)},
                      {"sigma_uv": spread * 1e6, "mean_uv": mean * 1e6, "samples": args.samples,
                       "nominal_shift_mv": (injected["nominal"]["top"] - typical.vdd / 2) * 1e3, "hand": hand},
                      order, inverter_tau)
    for row in report:
        print(f"  {row['case']:24s} tau {row['tau_ns']:5.2f} ns (R x C {row['tau_rc_ns']:5.2f} ns) against {row['tau_max_ns']:5.2f} ns, "
              f"settles in {row['settle_ns']:5.2f} ns of {row['available_ns']:g}")
    for name, figures in switching.items():
        print(f"  top-plate switch at {name}: G at VCM + {figures['boost_share']:.3f} VDD, R_on {figures['r_on_ohm']:.1f} ohm, "
              f"settles in {figures['settle_ns']:.2f} ns, opens {figures['open_ns']:.3f} ns after SAMPLE and "
              f"{figures['gap_ns']:.3f} ns before the NMOS enable, {figures['stress_v']:+.3f} V across "
              f"{' to '.join(figures['stress_pair'])} beyond the supply")
    print(f"  top-plate switch: {switch['n']['w']:g} um each, {switch_ns:.2f} ns to {SWITCH_ACCURACY_LSB:g} LSB from a {kick_v:.2f} V kick; "
          f"capacitor {cap['w']:g} um x {cap['l']:g} um ({cap['fF']:.0f} fF); "
          f"mismatch {spread * 1e6:.1f} uV rms over {args.samples} pairs (hand {hand['sigma_uv']:.1f} uV), "
          f"common-mode shift {(injected['nominal']['top'] - typical.vdd / 2) * 1e3:.2f} mV")
    write_atomic(args.out, text)
    print(f"cadris size drivers: wrote {args.out}")
    return 0


def sample_b_gates(bootstrap, tables, corner):
    """Gates of the bootstrap on sample_b (fF)."""
    devices = bootstrap["devices"]
    return (gate_capacitance(tables["nfet_01v8"], corner.vdd, devices["reset"]["w"] + devices["discharge"]["w"])
            + gate_capacitance(tables["pfet_01v8"], corner.vdd, devices["keep"]["w"]))


def size_inverters(data, drivers, bootstrap, tables, corner, per_um, tau_ns):
    """Each inverter drives its load with a time constant of tau_ns at the corner. The loads are sized
    from the enables back to SAMPLE, because each takes the next inverter's input."""
    count = {kind: len(names) for kind, names in core_sizes.driver_kinds(data).items()}
    p_table, n_table = tables["pfet_01v8"], tables["nfet_01v8"]

    def gates(pair):
        return gate_capacitance(p_table, corner.vdd, pair["p"]["w"]) + gate_capacitance(n_table, corner.vdd, pair["n"]["w"])

    def sized(load):
        resistance = tau_ns * 1e-9 / (load * 1e-15)
        pair = pair_for(per_um["rp_inv_enable_n"] / resistance, per_um["rn_inv_enable_n"] / resistance, INVERTER_FINGER_MAX)
        pair["load_fF"] = round(load, 2)
        return pair

    enable_p = sum(count[kind] * gate_capacitance(p_table, corner.vdd, pair["p"]["w"]) for kind, pair in drivers.items())
    enable_n = sum(count[kind] * gate_capacitance(n_table, corner.vdd, pair["n"]["w"]) for kind, pair in drivers.items())
    sample = sample_b_gates(bootstrap, tables, corner)
    inverters = {"enable_p": sized(enable_p + ENABLE_WIRE_FF)}
    late = gate_capacitance(n_table, corner.vdd, bootstrap["devices"]["reset_late"]["w"])
    inverters["enable_n"] = sized(enable_n + ENABLE_WIRE_FF + late + gates(inverters["enable_p"]))
    inverters["delay"] = sized(DELAY_WIRE_FF + gates(inverters["enable_n"]))
    inverters["sample"] = sized(sample + SAMPLE_WIRE_FF + gates(inverters["delay"]))
    return {name: inverters[name] for name in core_sizes.INVERTERS}, gates


def step_cases(data, rule, start, kind_aims, port_loads):
    """One transient case per group (its larger side's load) and the termination."""
    cases = []
    steps = {step["step"]: step for step in rule["steps"]}
    for kind, aim in kind_aims.items():
        by_group = {}
        for name in aim["ports"]:
            by_group.setdefault(group_of(name), []).append(name)
        for group, names in by_group.items():
            worst = max(names, key=lambda name: port_loads[name]["load_fF"])
            load = port_loads[worst]
            fractions = {"start": start["allowance"] / start["move"]}
            if group in steps:
                fractions["own"] = steps[group]["allowance"] / steps[group]["move"]
            cases.append({"kind": kind, "group": group, "port": worst, "fractions": fractions,
                          "series_source_fF": load["own_fF"], "top_rest_fF": load["top_fF"] - load["own_fF"],
                          "ground_fF": load["ground_fF"] + load["route_fF"]})
    return cases


def judge(cases, results, port_loads, stop_ns):
    """Per case and direction, the time to settle against the time available, and the time constant
    that the measured time gives."""
    report = []
    resistance = results["resistance"]
    for index, case in enumerate(cases):
        load = port_loads[case["port"]]["load_fF"]
        tau_rc = max(resistance[f"rp_{case['kind']}"], resistance[f"rn_{case['kind']}"]) * load * 1e-6
        for label, fraction in case["fractions"].items():
            rise = results["steps"][f"r{index}_{label}"] * 1e9 - (CONTROL_NS + EDGE_NS / 2)
            fall = results["steps"][f"f{index}_{label}"] * 1e9 - (stop_ns / 2 + EDGE_NS / 2)
            settle_ns = max(rise, fall)
            available = settle.AVAILABLE_NS if label == "own" else START_NS
            n_tau = math.log(1 / fraction)
            name = f"group {case['group']}" if case["group"] else "termination"
            report.append({"case": f"{name} ({case['port']}){' start' if label == 'start' else ''}", "kind": case["kind"],
                           "port": case["port"], "step": label, "load_fF": round(load, 2), "tau_rc_ns": tau_rc,
                           "tau_ns": settle_ns / n_tau, "n_tau": n_tau, "tau_max_ns": available / n_tau,
                           "settle_ns": settle_ns, "available_ns": available, "ok": settle_ns <= available,
                           "rise_ns": rise, "fall_ns": fall})
    return report


def switch_error_hand(switch, top_fF, corner, tables, gate_v):
    """Differential error that the two switches leave on the top plates when they open: each switch's
    channel charge moves with its threshold, half of it goes to the plate, and the two switches are
    independent. The bootstrap is shared, so its own mismatch moves both plates alike."""
    table = gmid.load_table("nfet_01v8", corner.name, tables)
    size = switch["n"]
    drive = gate_v - corner.vdd / 2
    gate_fF = gate_capacitance(table, drive, size["w"], size["l"])
    sigma_vt = kit_sigma_vt("nfet_01v8", size["w"], size["l"], tables)
    part = {"gate_fF": gate_fF, "sigma_vt_mv": sigma_vt, "sigma_charge_fc": gate_fF * sigma_vt * 1e-3, "drive_v": drive}
    one = 0.5 * part["sigma_charge_fc"] / top_fF
    return {"sigma_uv": math.sqrt(2) * one * 1e6, "devices": {"n": part}, "share_to_plate": 0.5}


def sizes_text(args, data, corner, typical, drivers, switch, bootstrap, cap, inverters, kind_aims, port_loads, digest,
               rule, start, report, results, per_um, switch_figures, mismatch, order, inverter_tau):
    resistance = results["resistance"]
    kinds = {}
    for kind, aim in kind_aims.items():
        rows = [row for row in report if row["kind"] == kind]
        kinds[kind] = {
            "ports": aim["ports"], "tau_max_ns": round(aim["tau_max_ns"], 4), "set_by": aim["set_by"],
            "aim_ns": round(aim["aim_ns"], 4),
            "r_on_p_ohm": round(resistance[f"rp_{kind}"], 1), "r_on_n_ohm": round(resistance[f"rn_{kind}"], 1),
            "steps": [{key: (round(value, 4) if isinstance(value, float) else value) for key, value in row.items() if key != "kind"}
                      for row in rows]}
    loads = {name: {key: round(value, 3) for key, value in load.items()} for name, load in port_loads.items()}
    hand = mismatch["hand"]
    record = {
        "cell": "sar_core",
        "source": "cadris size drivers",
        "generated": f"Written by `cadris size drivers` from {args.weights}, {args.caps} and {args.netlist}; rerun it rather than edit.",
        "unit": "um",
        "drivers": {kind: {"p": pair["p"], "n": pair["n"]} for kind, pair in drivers.items()},
        "switch": {"n": switch["n"]},
        "bootstrap": bootstrap,
        "inverters": {name: {"p": pair["p"], "n": pair["n"]} for name, pair in inverters.items()},
        "derivation": {
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "method": ("Each driver sees its group's capacitance in series with the rest of its top plate "
                       "(C_k (C_top - C_k) / C_top, the top plate floats after sampling), plus the bottom plate's "
                       "capacitance to ground from the extracted array and an allowance for the route in sar_core. "
                       "R_on is the larger of the two stacks' resistances near their rail at DC, tau = R_on C. "
                       "The settling time is measured with a transient of the driver on that load, both ways, and "
                       "divided by ln(C_k / allowance) to give the time constant listed against tau_max."),
            "rule": ("C_k e^(-t/tau) <= q(k+1)/2 - 0.5 LSB, at least 0.1 LSB, in 11 ns of a 16 ns clock "
                     "(cadris.study.settle.driver_rule); the start step, all groups at once when SAMPLE falls, "
                     f"is seen by decision 1 and gets {START_NS:g} ns"),
            "start_step": {key: round(value, 4) for key, value in start.items()},
            "tau_margin": TAU_MARGIN,
            "route_fF": ROUTE_FF,
            "extracted_netlist_sha256": digest,
            "per_um_ohm": {key: round(value, 2) for key, value in per_um.items()},
            "kinds": kinds,
            "loads": loads,
            "inverter_loads_fF": {name: pair["load_fF"] for name, pair in inverters.items()},
            "inverter_tau_ns": round(inverter_tau, 4),
            "wire_fF": {"enable_p": ENABLE_WIRE_FF, "enable_n": ENABLE_WIRE_FF, "sample_d": DELAY_WIRE_FF,
                        "sample_b": SAMPLE_WIRE_FF},
            "enables": {"delays_after_sample_ns": {name: round(delay, 4) for name, delay in order["delays_ns"].items()},
                        "budget_ns": order["budget_ns"]},
            "switch": {
                "corners": list(SWITCH_CORNERS),
                "top_fF": round(switch_figures["top_fF"], 2),
                "kick_v": round(switch_figures["kick_v"], 4),
                "lsb_on_top_plate_mv": round(switch_figures["lsb_top_v"] * 1e3, 4),
                "accuracy_lsb": SWITCH_ACCURACY_LSB,
                "tau_aim_ns": round(switch_figures["tau_aim_ns"], 4),
                "r_on_ohm": round(max(switch_figures["corners"][name]["r_on_ohm"] for name in SWITCH_CORNERS), 1),
                "settle_ns": round(switch_figures["settle_ns"], 3),
                "period_ns": settle.PERIOD_NS,
                "gate_load_fF": round(switch_figures["gate_load_fF"], 2),
                "gate_wire_fF": core_bootstrap.GATE_WIRE_FF,
                "cap_ratio": core_bootstrap.CAP_RATIO,
                "cap_fF": round(cap["fF"], 2),
                "at": {name: {key: (round(value, 4) if isinstance(value, float) else value)
                              for key, value in figures.items() if key not in ("corner", "problems")}
                       for name, figures in switch_figures["corners"].items()},
            },
            "switch_error": {
                "corner": typical.name,
                "hand_sigma_uv": round(hand["sigma_uv"], 2),
                "hand": {side: {key: round(value, 4) for key, value in part.items()} for side, part in hand["devices"].items()},
                "measured_sigma_uv": round(mismatch["sigma_uv"], 2),
                "measured_mean_uv": round(mismatch["mean_uv"], 2),
                "samples": mismatch["samples"],
                "seed": MISMATCH_SEED,
                "nominal_common_mode_shift_mv": round(mismatch["nominal_shift_mv"], 4),
            },
        },
        "notes": [
            "The drivers are tri-state inverters between VREF and VSS: the control devices sit at the rails and the "
            "enable devices at the output, both of the size listed (w is each device's total width).",
            "Each top-plate switch is one NMOS. A bootstrap shared by both lifts their gate to VCM plus most of VDD while "
            "SAMPLE is high: its capacitor is charged to VDD while SAMPLE is low and then stands on VCM, and sample_b "
            "pulls the gate down through a cascode when SAMPLE falls.",
            "The NMOS enable comes from sample_b through two inverters on VREF, so the switches open before a driver "
            "turns on, and the PMOS enable from the NMOS enable through a third, so the pull-down stacks turn on first.",
            f"The switch error by hand: half of each switch's channel charge change (gate capacitance at the boosted "
            f"drive times the kit's threshold sigma) goes to its plate, two independent switches, "
            f"{hand['sigma_uv']:.1f} uV rms differential; measured on {mismatch['samples']} mismatch pairs at "
            f"{typical.name}: {mismatch['sigma_uv']:.1f} uV rms, mean {mismatch['mean_uv']:.1f} uV.",
        ],
    }
    return json.dumps(record, indent=2) + "\n"
