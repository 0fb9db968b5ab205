"""Verilog-A model of sar_core from a sign-off run"""

import csv
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from cadris.comparator import gmid, predict
from cadris.files import InputError, read_json, read_text, write_atomic
from cadris.views.symbol import subckt_ports

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)

CORNER = "tt"
INPUT_V = 1e-3
# The model's own decision level on its latch node, as in the template's V_DECIDE
DECIDE_V = 0.1
STATE_F = 1e-12
TDEC_LINE = re.compile(r"(?m)^tdec: upper end ([01]), input sign (-?1), (\S+) ns$")
FIGURE_LINE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class RunFigures:
    vos_mv: float
    sigma_mv: float
    vn_mv: float
    tint_ns: float
    first_gain: float
    tdec_ns: dict           # {"cm_low" or "cm_high": ns at +1 mV}
    tdec_worst_ns: float


def number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {what} {text!r} is not a number")
    return value


def values_row(rows, name, where, path):
    found = [row for row in rows if row.get("row") == name
             and (row.get("where") == where or str(row.get("where")).startswith(f"{where}, "))]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} rows {name} at {where}, expected one")
    return number(found[0].get("value"), f"row {name} at {where}", path)


def printed(path, name):
    text = read_text(path, "run log")
    found = [value for key, value in FIGURE_LINE.findall(text) if key == name]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} values of {name}, expected one")
    return number(found[0], name, path)


def read_run(run):
    """The comparator's figures at tt from a sign-off run folder."""
    run = Path(run)
    if not run.is_dir():
        raise InputError(f"{run}: no such run folder")
    values = run / "spec" / "values.csv"
    text = read_text(values, "values file")
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or "row" not in rows[0] or "value" not in rows[0]:
        raise InputError(f"{values}: no table with the columns row, where and value")

    # Read the decision time of each case at tt from the bench's own log
    log = run / "spec" / "tdec" / CORNER / "run.log"
    cases = {}
    for end, sign, delay in TDEC_LINE.findall(read_text(log, "run log")):
        key = ("cm_high" if end == "1" else "cm_low", int(sign))
        if key in cases:
            raise InputError(f"{log}: two decision times for {key[0]}, sign {sign}")
        cases[key] = number(delay, f"decision time at {key[0]}, sign {sign}", log)
    missing = [f"{end} sign {sign:+d}" for end in ("cm_low", "cm_high") for sign in (1, -1) if (end, sign) not in cases]
    if missing:
        raise InputError(f"{log}: no decision time for {', '.join(missing)}")
    worst = values_row(rows, "decision_time", CORNER, values)
    if abs(worst - max(cases.values())) > 1e-3:
        raise InputError(f"{values}: decision_time at {CORNER} is {worst:g} ns, but its log's worst case is {max(cases.values()):g} ns")

    noise_log = run / "spec" / "noise" / CORNER / "run.log"
    figures = RunFigures(
        vos_mv=values_row(rows, "offset_mean", CORNER, values),
        sigma_mv=values_row(rows, "offset_sigma", CORNER, values),
        vn_mv=values_row(rows, "noise", CORNER, values),
        tint_ns=printed(noise_log, "tint_ns"),
        first_gain=printed(noise_log, "first_gain"),
        tdec_ns={end: cases[(end, 1)] for end in ("cm_low", "cm_high")},
        tdec_worst_ns=worst)
    for name in ("sigma_mv", "vn_mv", "tint_ns", "first_gain"):
        if not getattr(figures, name) > 0:
            raise InputError(f"{run}: {name} = {getattr(figures, name):g} is not positive")
    return figures


def window(path="benches/cm_window.spice"):
    text = read_text(path, "common-mode window")
    ends = {}
    for name in ("cm_low", "cm_high"):
        found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} lines for .param {name}, expected one")
        ends[name] = number(found[0], f".param {name}", path)
    if not ends["cm_high"] > ends["cm_low"]:
        raise InputError(f"{path}: cm_high {ends['cm_high']:g} is not above cm_low {ends['cm_low']:g}")
    return ends


def comparator_cell(path):
    text = read_text(path, "extracted netlist")
    found = re.search(r"(?ms)^\.subckt\s+comparator\b.*?^\.ends\b.*?$", text)
    if not found:
        raise InputError(f"{path}: no .subckt comparator ... .ends")
    return found[0] + "\n"


def tt_corner(limits="signoff/sar_core.limits.toml"):
    corners, _kit = gmid.read_corners(limits)
    return gmid.corner_named(corners, CORNER, limits)


def measure_latch(netlist, ends, work, limits="signoff/sar_core.limits.toml"):
    """Trip point and regeneration time constant at both ends of the window, on the extracted comparator at tt."""
    library = gmid.kit_library("sky130", os.environ.get("PDK_ROOT"))
    deck = predict.latch_deck(None, tt_corner(limits), library, ends, cell=comparator_cell(netlist))
    folder = Path(work) / "latch"
    print(f"cadris view model: latch regeneration at {CORNER} on {netlist}, one ngspice run in {folder}", flush=True)
    text = predict.run_all([predict.Run("latch", folder, deck)], 1)["latch"]
    found = predict.read_latch(text, folder)
    measured = {}
    for end in ("cm_low", "cm_high"):
        tau, _ = predict.regeneration(found[end]["decides_ns"])
        if tau is None or not tau > 0:
            raise InputError(f"{folder}: no regeneration time constant at {end}")
        measured[end] = {"trip_mv": found[end]["trip_v"] * 1e3, "tau_ns": tau}
    return measured


def calibrate(figures, tau_ns):
    """Input conductance and integration times that give the run's +1 mV decision times at both ends.
    The upper end integrates for the noise bench's T_int, which is also measured there; the delay then
    grows by tau per e-fold of input below the level that decides."""
    effective = INPUT_V - figures.vos_mv * 1e-3
    if not effective > 0:
        raise InputError(f"offset {figures.vos_mv:g} mV leaves +1 mV undecided")
    tau = tau_ns * 1e-9
    high = figures.tint_ns * 1e-9
    target_high = figures.tdec_ns["cm_high"] * 1e-9
    target_low = figures.tdec_ns["cm_low"] * 1e-9
    if not target_high > high + tau:
        raise InputError(f"decision time {figures.tdec_ns['cm_high']:g} ns at cm_high leaves no time to regenerate "
                         f"after T_int = {figures.tint_ns:g} ns")
    reach = high * math.exp((target_high - high) / tau)
    g_in = DECIDE_V * STATE_F / (effective * reach)

    # Solve T + tau ln(reach / T) = target for the lower end, which rises in T above tau
    low, top = tau, target_low
    if not low + tau * math.log(reach / low) < target_low:
        raise InputError(f"decision time {figures.tdec_ns['cm_low']:g} ns at cm_low is too short for the model")
    for _ in range(100):
        middle = (low + top) / 2
        if middle + tau * math.log(reach / middle) < target_low:
            low = middle
        else:
            top = middle
    return g_in, (low + top) / 2, high


def array_ports(caps_path, sizes_path, ports):
    """Each bottom-plate port with its capacitances, control and driver resistances."""
    caps = read_json(caps_path, "capacitance file")
    sizes = read_json(sizes_path, "sizes file")
    try:
        kinds = sizes["derivation"]["kinds"]
        resistance = {}
        for kind, entry in kinds.items():
            for port in entry["ports"]:
                resistance[port] = (float(entry["r_on_p_ohm"]), float(entry["r_on_n_ohm"]))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{sizes_path}: no driver resistances under derivation.kinds ({error})") from None
    found = []
    for name in [port for port in ports if re.fullmatch(r"B[PN](A|B)?(\d+|T)", port)]:
        entry = caps.get("ports", {}).get(name)
        if not isinstance(entry, dict):
            raise InputError(f"{caps_path}: no entry for port {name}")
        if name not in resistance:
            raise InputError(f"{sizes_path}: no driver for port {name}")
        control = "D" + name[1:]
        if control not in ports:
            raise InputError(f"port {name}: no control {control} in .subckt sar_core")
        side = entry.get("side")
        if side not in ("P", "N"):
            raise InputError(f"{caps_path}: port {name} has side {side!r}, expected P or N")
        own, other = ("topp", "topn") if side == "P" else ("topn", "topp")
        found.append({"name": name, "own": own, "other": other, "control": control,
                      "c_own": number(entry.get("own_fF"), f"{name} own_fF", caps_path) * 1e-15,
                      "c_other": number(entry.get("opposite_fF"), f"{name} opposite_fF", caps_path) * 1e-15,
                      "r_up": resistance[name][0], "r_down": resistance[name][1]})
    return caps, sizes, found


def top_plates(caps, caps_path):
    """Each top plate's capacitance to VSS and the two plates' mutual capacitance (F)."""
    try:
        tops = caps["tops"]
        plates = {name: (float(tops[name]["vss_fF"]) + float(tops[name]["substrate_fF"])) * 1e-15 for name in ("TOPP", "TOPN")}
        mutual = float(tops["TOPP"]["other_top_fF"]) * 1e-15
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{caps_path}: no top-plate figures under tops ({error})") from None
    return plates["TOPP"], plates["TOPN"], mutual


def driver_timing(sizes, sizes_path):
    """The switches' on-resistance and the NMOS and PMOS enables' delays after SAMPLE falls (s)."""
    try:
        switch = float(sizes["derivation"]["switch"]["r_on_ohm"])
        delays = sizes["derivation"]["enables"]["delays_after_sample_ns"]
        enable_n, enable_p = float(delays["enable_n"]), float(delays["enable_p"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{sizes_path}: no switch resistance or enable delays under derivation ({error})") from None
    if not (switch > 0 and enable_n > 0 and enable_p > 0):
        raise InputError(f"{sizes_path}: switch resistance and enable delays must be positive")
    return switch, enable_n * 1e-9, enable_p * 1e-9


def render(settings):
    return TEMPLATES.get_template("sar_core.va.j2").render(**settings)


def model_command(args, output):
    if not args.run:
        raise InputError("--run: a sign-off run folder is needed")
    if not args.commit:
        raise InputError("--commit: the commit that the run was made at is needed")
    if not git_commit_exists(args.commit):
        raise InputError(f"--commit {args.commit}: no such commit in this repository")
    run = Path(args.run)
    figures = read_run(run)
    ends = window(args.window)
    ports = subckt_ports(args.netlist)
    caps, sizes, array = array_ports(args.caps, args.sizes, ports)
    c_top_p, c_top_n, c_tops = top_plates(caps, args.caps)
    r_switch, t_enable_n, t_enable_p = driver_timing(sizes, args.sizes)

    # Measure the latch and fit the decision times
    latch = measure_latch(run / "netlists" / "comparator.spice", ends, args.work, args.limits)
    tau_ns = sum(latch[end]["tau_ns"] for end in latch) / len(latch)
    g_in, t_int_low, t_int_high = calibrate(figures, tau_ns)

    run_name = f"`signoff run signoff/sar_core.toml` at commit {args.commit}"
    lines = [
        f"offset mean {figures.vos_mv:+.4f} mV, sigma {figures.sigma_mv:.4f} mV (rows offset_mean and offset_sigma, {CORNER}, 40 samples)",
        f"noise {figures.vn_mv:.4f} mV rms over 1/(2 T_int), T_int {figures.tint_ns:.4f} ns, first-stage gain {figures.first_gain:.3f} (noise bench, {CORNER})",
        f"decision time at +1 mV {figures.tdec_ns['cm_low']:.4f} ns at cm_low and {figures.tdec_ns['cm_high']:.4f} ns at cm_high (tdec bench, {CORNER})",
        f"regeneration time constant {latch['cm_low']['tau_ns']:.4f} ns at cm_low and {latch['cm_high']['tau_ns']:.4f} ns at cm_high, "
        f"mean {tau_ns:.4f} ns (latch method of tools/latch_tau.py on the run's extracted comparator, {CORNER})",
        f"integration time {t_int_low * 1e9:.4f} ns at cm_low (fitted) and {t_int_high * 1e9:.4f} ns at cm_high (T_int)",
        f"array: {args.caps} ({caps.get('source', 'no source')}, netlist sha256 {str(caps.get('netlist_sha256', ''))[:12]})",
        f"drivers and switches: {args.sizes} (R_on at {sizes.get('derivation', {}).get('corner', {}).get('name', '?')}), "
        f"switch {r_switch:g} ohm, enables {t_enable_n * 1e9:.3f} ns (NMOS) and {t_enable_p * 1e9:.3f} ns (PMOS) after SAMPLE falls",
    ]
    command = f"cadris view model --run {args.run} --commit {args.commit}"
    settings = {
        "command": command, "run_name": run_name, "figures": lines, "ports": ports, "array": array,
        "vos": figures.vos_mv * 1e-3, "sigma_vos": figures.sigma_mv * 1e-3, "vn": figures.vn_mv * 1e-3,
        "t_noise": figures.tint_ns * 1e-9, "gain_static": figures.first_gain,
        "cm_low": ends["cm_low"], "cm_high": ends["cm_high"], "t_int_low": t_int_low, "t_int_high": t_int_high,
        "tau": tau_ns * 1e-9, "g_in": g_in, "r_switch": r_switch, "t_enable_n": t_enable_n, "t_enable_p": t_enable_p,
        "c_top_p": c_top_p, "c_top_n": c_top_n, "c_tops": c_tops,
    }
    text = render(settings)
    record = {"command": command, "run": run_name, "figures": figures.__dict__, "latch": latch, "tau_ns": tau_ns,
              "t_int_low_ns": t_int_low * 1e9, "t_int_high_ns": t_int_high * 1e9, "g_in": g_in}
    write_atomic(Path(args.work) / "model.json", json.dumps(record, indent=2) + "\n")
    write_atomic(output, text)
    print(f"cadris view model: wrote {output} (tau {tau_ns:.4f} ns, T_int {t_int_low * 1e9:.3f} ns to {t_int_high * 1e9:.3f} ns, "
          f"{len(array)} ports of the array)")
    return 0


def git_commit_exists(commit):
    done = subprocess.run(["git", "cat-file", "-e", f"{commit}^{{commit}}"], capture_output=True)
    return done.returncode == 0
