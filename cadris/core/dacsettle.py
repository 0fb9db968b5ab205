"""Settling of sar_core's top plates"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.comparator import gmid
from cadris.files import InputError, read_text, write_atomic
from cadris.study import convert, settle
from cadris.study.linearity import header_vdd

CELL = "sar_core"
TOPS = ("topp", "topn")
RECORD = "dacsettle.json"

# Conversion timing (s): SAMPLE falls with CLK, half a period before decision 1
PERIOD = settle.PERIOD_NS * 1e-9
HIGH = PERIOD / 2
STEP_DELAY = (settle.PERIOD_NS - settle.AVAILABLE_NS) * 1e-9
FIRST_EDGE = 3 * PERIOD
SAMPLE_FALL = FIRST_EDGE - HIGH
CLOCK_EDGE = 20e-12
CONTROL_EDGE = 100e-12
TRACK_LEAD = 100e-12
# SAMPLE starts low, so the top-plate switches' bootstrap charges its capacitor as in a conversion, and
# the input switches close once SAMPLE is high and the drivers are off
SAMPLE_RISE = 1e-9
TRACK_CLOSE = SAMPLE_RISE + 1.5e-9

# Inputs as fractions of the nominal window: near its ends, so the start step is near its largest, and
# mirrored, so every driver steps both ways
INPUTS = (0.9, -0.9)

AC_HZ = 1e6
BIAS_OHM = 1e9
TIME_STEP = 10e-12
MAX_STEP = 100e-12

TRANSFER = re.compile(r"^transfer (\S+)\s*\n\s*p\s*=\s*(\S+)\s*\n\s*n\s*=\s*(\S+)\s*$", re.MULTILINE)


# Ports and levels

def core_ports(data):
    """Bottom-plate ports and their driver controls, in the port order of sar_core."""
    bottoms = cdac.ports(data)[2:-1]
    return bottoms, ["D" + port[1:] for port in bottoms]


def expected_ports(data):
    bottoms, controls = core_ports(data)
    return bottoms + ["VCM", "VREF", "SAMPLE"] + controls + ["CLK", "CLKB", "OUTP", "OUTN", "VDD", "VSS"]


def read_ports(netlist):
    """Ports of the netlist's .subckt sar_core."""
    text = read_text(netlist, "netlist", errors="replace")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [line.split() for line in lines
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == CELL]
    if not heads:
        raise InputError(f"{netlist}: no .subckt {CELL}")
    if len(heads) > 1:
        raise InputError(f"{netlist}: {len(heads)} .subckt {CELL} lines, expected one")
    return [field for field in heads[0][2:] if "=" not in field]


def check_ports(data, netlist, weights):
    found = [port.upper() for port in read_ports(netlist)]
    expected = expected_ports(data)
    for index, port in enumerate(expected):
        if index >= len(found):
            raise InputError(f"{netlist}: .subckt {CELL} has {len(found)} ports; port {index + 1} must be {port} for {weights}")
        if found[index] != port:
            raise InputError(f"{netlist}: port {index + 1} of .subckt {CELL} is {found[index]}, expected {port} for {weights}")
    if len(found) > len(expected):
        raise InputError(f"{netlist}: .subckt {CELL} has {len(found)} ports, {weights} gives {len(expected)}")


def side_of(port):
    return port[1]


def start_levels(data):
    """Level of every bottom plate after sampling: 1 for VREF (half A and the monotonic groups), 0 for VSS."""
    levels = {}
    for side in cdac.SIDES:
        for role, _ in cdac.entities(data, side):
            levels[role.bottom] = 1 if role.kind == "group" and role.half != "B" else 0
    return levels


def moves(data, step, positive):
    """Ports that step after decision step (1 .. M-1) and their new levels, switched as the behavioural loop
    switches: a positive decision lifts P's half B and drops N's half A of a split group, and drops N's
    monotonic group; a negative one does the mirror."""
    if step <= data["split_msbs"]:
        return {f"BPB{step}": 1, f"BNA{step}": 0} if positive else {f"BPA{step}": 0, f"BNB{step}": 1}
    return {f"BN{step}": 0} if positive else {f"BP{step}": 0}


def plan(data, vref, fraction):
    """Input (V), the ideal loop's decisions, the levels at each decision 1 .. M and the ports that step
    after each decision 1 .. M-1."""
    vin = fraction * convert.window(data, vref)
    decided = [int(bit) for bit in convert.decisions(convert.ideal(data, vref=vref), vin)[0]]
    levels = start_levels(data)
    states, steps = [dict(levels)], []
    for step in range(1, data["decisions"]):
        changed = moves(data, step, decided[step - 1])
        levels.update(changed)
        steps.append(changed)
        states.append(dict(levels))
    return vin, decided, states, steps


def read_time(decision):
    return FIRST_EDGE + (decision - 1) * PERIOD


def step_time(step):
    return read_time(step) + STEP_DELAY


def allowances(data):
    """Allowance (LSB) at each decision 1 .. M. Decision 1 sees the start levels and takes the same rule
    with its own redundancy; the others are the design rule's."""
    first = max(data["redundancy"][0] / 2 - settle.COMPARATOR_LSB, settle.FLOOR_LSB)
    return [first] + [step["allowance"] for step in settle.driver_rule(data)["steps"]]


# Deck

def transfer_lines(names):
    """Control lines of the .ac transfers from each bottom plate's source to the floating top plates.

    SAMPLE and CLK are low. One reset serves every source, because a reset re-reads the netlist, which
    takes a second or two.
    """
    return ["* Transfer from each bottom plate to the floating top plates, SAMPLE low, CLK low",
            "alterparam ac_mode = 1",
            "reset",
            f"foreach source {' '.join(f'vin_{name}' for name in names)}",
            "  alter $source acmag = 1",
            f"  ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"  let p = real(v(xdut.{TOPS[0]}))",
            f"  let n = real(v(xdut.{TOPS[1]}))",
            '  echo "transfer $source"',
            "  print p",
            "  print n",
            "  alter $source acmag = 0",
            "  destroy all",
            "end",
            "alterparam ac_mode = 0"]


def dut_lines(names, controls):
    """sar_core with its bottom plates on names, the output loads, the floating plates' DC level for .ac,
    and the control section up to the transfers."""
    nodes = names + ["vcm", "vref", "sample"] + [control.lower() for control in controls]
    nodes += ["clk", "clkb", "outp", "outn", "vdd", "vss"]
    return [f"Xdut {' '.join(nodes)} {CELL}",
            "",
            "* Load of a logic gate and its wire on each output",
            "Cloadp outp vss 10f",
            "Cloadn outn vss 10f",
            "",
            "* Ideal resistors of the bench give the floating top plates a DC level for .ac",
            f"Rbiasp xdut.{TOPS[0]} vcm {BIAS_OHM:g}",
            f"Rbiasn xdut.{TOPS[1]} vcm {BIAS_OHM:g}",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            ""] + transfer_lines(names)


def check_inputs(inputs):
    """Each input a fraction of the window strictly inside it."""
    for fraction in inputs:
        if not math.isfinite(fraction) or not -1 < fraction < 1:
            raise InputError(f"--inputs {fraction:g}: an input must lie inside the window, between -1 and 1")


def deck(data, netlist, header, cases):
    bottoms, controls = core_ports(data)
    start = start_levels(data)
    lines = ["* Settling of sar_core's top plates, one driver step after each decision",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "* Gear integration, because the trapezoidal rule rings on stiff driver nodes and the ringing reads as error",
             ".option method=gear",
             ".param vin = 0",
             ".param ac_mode = 0"]
    lines += [f".param m_{port.lower()} = 0" for port in bottoms]
    lines += ["",
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0",
              "Vref vref 0 {vdd}",
              "Vcm vcm 0 {vdd / 2}",
              f"Vsample sample 0 pwl(0 0 {SAMPLE_RISE:.4e} 0 {SAMPLE_RISE + CONTROL_EDGE:.4e} {{ac_mode > 0.5 ? 0 : vdd}} "
              f"{SAMPLE_FALL:.4e} {{ac_mode > 0.5 ? 0 : vdd}} {SAMPLE_FALL + CONTROL_EDGE:.4e} 0)",
              f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {HIGH:.4e} {PERIOD:.4e})",
              f"Vclkb clkb 0 pulse({{vdd}} 0 {FIRST_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {HIGH:.4e} {PERIOD:.4e})",
              "",
              "* Ideal input sampling switches of the bench, standing in for the converter's own; they open",
              "* before SAMPLE falls. ngspice's switch reads open in .ac whatever its state, so for .ac an",
              "* ideal resistor of the bench holds each bottom plate at its start level instead.",
              f"Vtrack track 0 pwl(0 0 {TRACK_CLOSE:.4e} 0 {TRACK_CLOSE + CONTROL_EDGE:.4e} 1 {SAMPLE_FALL - TRACK_LEAD:.4e} 1 "
              f"{SAMPLE_FALL:.4e} 0)",
              ".model track_switch sw vt=0.5 vh=0 ron=1m roff=1e12"]
    for port in bottoms:
        name = port.lower()
        sampled = "vdd / 2 + vin / 2" if side_of(port) == "P" else "vdd / 2 - vin / 2"
        lines.append(f"Vin_{name} in_{name} 0 dc {{ac_mode > 0.5 ? {start[port]} * vdd : {sampled}}} ac 0")
        lines.append(f"Sin_{name} in_{name} {name} track 0 track_switch")
        lines.append(f"Rin_{name} in_{name} {name} {{ac_mode > 0.5 ? 1m : 1e15}}")
    lines += ["", "* Driver controls: low puts VREF on the plate, high VSS; each steps once, if its m_ is 1"]
    step_of = {}
    for step in range(1, data["decisions"]):
        for positive in (0, 1):
            for port in moves(data, step, positive):
                step_of[port] = step
    for port, control in zip(bottoms, controls):
        level = f"{{{1 - start[port]} * vdd}}"
        if port in step_of:
            at = step_time(step_of[port])
            lines.append(f"V{control.lower()} {control.lower()} 0 pwl(0 {level} {at:.4e} {level} {at + CONTROL_EDGE:.4e} "
                         f"{{m_{port.lower()} > 0.5 ? {start[port]} * vdd : {1 - start[port]} * vdd}})")
        else:
            lines.append(f"V{control.lower()} {control.lower()} 0 {level}")
    lines += [""] + dut_lines([port.lower() for port in bottoms], controls)
    for index, (vin, steps) in enumerate(cases, 1):
        moved = {port for changed in steps for port in changed}
        lines += ["",
                  f"* Conversion {index}",
                  f"alterparam vin = {vin:.9e}"]
        lines += [f"alterparam m_{port.lower()} = {int(port in moved)}" for port in bottoms if port in step_of]
        lines += ["reset",
                  f"tran {TIME_STEP:.4e} {read_time(data['decisions']) + 0.1e-9:.4e} 0 {MAX_STEP:.4e}",
                  f"let diff = v(xdut.{TOPS[0]}) - v(xdut.{TOPS[1]})",
                  f"wrdata conversion{index}.txt diff",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Results

def parse_transfers(text, bottoms, where):
    """{port: (to TOPP, to TOPN)} from the log."""
    by_source = {f"vin_{port.lower()}": port for port in bottoms}
    found = {}
    for source, p, n in TRANSFER.findall(text):
        port = by_source.get(source.lower())
        if port is None:
            raise InputError(f"{where}: transfer line for {source}, which drives no bottom plate")
        try:
            values = float(p), float(n)
        except ValueError:
            raise InputError(f"{where}: transfer of {port} is not a number ({p}, {n})") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{where}: transfer of {port} is not finite ({p}, {n})")
        found[port] = values
    missing = [port for port in bottoms if port not in found]
    if missing:
        raise InputError(f"{where}: no transfer of {missing[0]}")
    for port, (p, n) in found.items():
        own, other = (p, n) if side_of(port) == "P" else (n, p)
        if not own > abs(other):
            raise InputError(f"{where}: {port} moves its own top plate by {own:.4g} V/V and the other by {other:.4g} V/V")
    return found


def read_waveform(path):
    """Time and differential top-plate voltage from a wrdata file."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError:
        raise InputError(f"{path}: ngspice wrote no waveform") from None
    except ValueError as error:
        raise InputError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise InputError(f"{path}: expected two finite columns, time and diff")
    return table[:, 0], table[:, 1]


def expected(transfers, levels, vref, vin):
    """Differential top-plate voltage with ideal driver levels, from the sampled input."""
    total = 0.0
    for port, (p, n) in transfers.items():
        sampled = vref / 2 + (vin / 2 if side_of(port) == "P" else -vin / 2)
        total += (p - n) * (vref * levels[port] - sampled)
    return total


def lsb_volts(data, transfers, vref):
    """One unit's differential move at the top plates: the input's LSB scaled as the array scales it."""
    full = sum((p - n) if side_of(port) == "P" else (n - p) for port, (p, n) in transfers.items())
    return vref * full / 2 / data["total_lsb"]


def time_constant(time, error, start, stop, size):
    """Time constant (s) of the error's decay after a step of size (V), from a straight line through
    ln|error| between its first fall below half the step and a twentieth of it (or stop). None when the
    error never falls below half, or when it overshoots by more than a tenth of the step, which no first
    order settling does."""
    # Resample at 10 ps, because the simulator's own steps are few where the error falls fastest
    t = np.arange(start, stop, 10e-12)
    rest = -np.interp(t, time, error) / size
    if rest.min() < -0.1:
        return None
    below = np.nonzero(rest <= 0.5)[0]
    if below.size == 0:
        return None
    first = below[0]
    floor = np.nonzero(rest[first:] <= 0.05)[0]
    last = first + floor[0] if floor.size else len(t) - 1
    if last - first < 2 or np.any(rest[first:last + 1] <= 0):
        return None
    slope = np.polyfit(t[first:last + 1], np.log(rest[first:last + 1]), 1)[0]
    return -1 / slope if slope < 0 else None


def loop_array(data, transfers, vref, n_tau=None):
    """The behavioural loop's array from the transfers: each port weighted by its own top plate less the
    other, each side's whole top plate taken as one."""
    sides = {}
    for side in cdac.SIDES:
        groups, termination = {}, None
        for role, _ in cdac.entities(data, side):
            p, n = transfers[role.bottom]
            weight = p - n if side == "P" else n - p
            if role.kind == "termination":
                termination = weight
            else:
                groups.setdefault(role.group, []).append(weight)
        entries = [tuple(values) if len(values) == 2 else values[0] for _, values in sorted(groups.items())]
        switched = sum(sum(entry) if isinstance(entry, tuple) else entry for entry in entries) + termination
        sides[side] = (entries, termination, 1 - switched)
    (p, tp, parasitic_p), (n, tn, parasitic_n) = sides["P"], sides["N"]
    return convert.Array(data, p, n, tp, tn, max(parasitic_p, 0.0), max(parasitic_n, 0.0), vref=vref,
                         n_tau=n_tau, period=settle.PERIOD_NS / settle.AVAILABLE_NS)


def run(folder, text, conversions):
    """Run the deck in its own folder with one thread. The log keeps ngspice's output apart from its
    warnings, which would otherwise break into the printed transfers."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(1, conversions + 1):
        (folder / f"conversion{index}.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(gmid.SPICEINIT)
    (folder / "run.sp").write_text(text)
    log, warnings = folder / "run.log", folder / "run.err"
    with open(log, "w") as out, open(warnings, "w") as err:
        done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b", output + warnings.read_text(errors="replace")):
        raise InputError(f"{folder / 'run.sp'}: ngspice failed; see {log} and {warnings}")
    return output, log


def measure(data, netlist, header, work, weights, inputs=INPUTS):
    """Run the deck and judge every decision of every conversion."""
    vref = header_vdd(header)
    check_ports(data, netlist, weights)
    bottoms, _ = core_ports(data)
    cases = [plan(data, vref, fraction) for fraction in inputs]

    folder = Path(work)
    text, log = run(folder, deck(data, netlist, header, [(vin, steps) for vin, _, _, steps in cases]), len(cases))
    transfers = parse_transfers(text, bottoms, log)
    lsb = lsb_volts(data, transfers, vref)
    allowed = allowances(data)
    results = []
    for index, (vin, decided, states, steps) in enumerate(cases, 1):
        time, diff = read_waveform(folder / f"conversion{index}.txt")
        if time[-1] < read_time(data["decisions"]):
            raise InputError(f"{folder / f'conversion{index}.txt'}: ends at {time[-1] * 1e9:.2f} ns, "
                             f"before decision {data['decisions']}")
        levels = [expected(transfers, state, vref, vin) for state in states]
        rows = []
        for decision in range(1, data["decisions"] + 1):
            at = read_time(decision)
            error = (float(np.interp(at, time, diff)) - levels[decision - 1]) / lsb
            # The plates read zero until the drivers take their start levels
            if decision == 1:
                start, size = SAMPLE_FALL, levels[0]
            else:
                start, size = step_time(decision - 1), levels[decision - 1] - levels[decision - 2]
            tau = time_constant(time, diff - levels[decision - 1], start, at, size)
            rows.append({"decision": decision, "move_lsb": size / lsb, "error_lsb": error, "allowance_lsb": allowed[decision - 1],
                         "margin_lsb": allowed[decision - 1] - abs(error), "tau_ns": None if tau is None else tau * 1e9})
        results.append({"vin": vin, "decisions": decided, "rows": rows})
    return vref, lsb, transfers, results


def group_taus(data, results):
    """Largest measured time constant of each step 1 .. M-1 over the conversions (ns), None where none was fitted."""
    taus = []
    for step in range(1, data["decisions"]):
        found = [result["rows"][step]["tau_ns"] for result in results if result["rows"][step]["tau_ns"] is not None]
        taus.append(max(found) if found else None)
    return taus


def dacsettle_command(args):
    work = Path(args.work)
    (work / RECORD).unlink(missing_ok=True)
    check_inputs(args.inputs)
    data, _ = cdac.read_weights(args.weights)
    print(f"dacsettle: {args.netlist} with {args.header}; SAMPLE falls at {SAMPLE_FALL * 1e9:g} ns, decisions every "
          f"{settle.PERIOD_NS:g} ns from {FIRST_EDGE * 1e9:g} ns, drivers step {STEP_DELAY * 1e9:g} ns after each")
    vref, lsb, transfers, results = measure(data, args.netlist, args.header, work, args.weights, args.inputs)
    print(f"dacsettle: VREF {vref:g} V, one LSB moves the top plates by {lsb * 1e3:.4f} mV")

    # Print every decision of both conversions
    worst = None
    for result in results:
        bits = "".join(str(bit) for bit in result["decisions"])
        print(f"dacsettle: input {result['vin'] * 1e3:+.2f} mV, decisions {bits}")
        print("  decision  move (LSB)  error (LSB)  allowance (LSB)  margin (LSB)  tau (ns)")
        for row in result["rows"]:
            tau = f"{row['tau_ns']:8.3f}" if row["tau_ns"] is not None else "       -"
            print(f"  {row['decision']:8d}  {row['move_lsb']:+10.2f}  {row['error_lsb']:+11.4f}  {row['allowance_lsb']:15g}"
                  f"  {row['margin_lsb']:+12.4f}  {tau}")
            if worst is None or row["margin_lsb"] < worst[1]["margin_lsb"]:
                worst = (result, row)
    result, row = worst
    print(f"dacsettle: least margin at decision {row['decision']} of input {result['vin'] * 1e3:+.2f} mV, "
          f"error {row['error_lsb']:+.4f} LSB against {row['allowance_lsb']:g} LSB")

    # Run the behavioural loop with first-order settling at the measured time constants. A step whose
    # error overshoots has no first-order time constant, and takes the largest of the others.
    taus = group_taus(data, results)
    loop = None
    fitted = [tau for tau in taus if tau is not None]
    if fitted:
        missing = [str(step) for step, tau in enumerate(taus, 1) if tau is None]
        used = [tau if tau is not None else max(fitted) for tau in taus]
        if missing:
            print(f"dacsettle: steps {' '.join(missing)} overshoot or settle too fast to fit, and take the largest "
                  f"time constant of the others, {max(fitted):.3f} ns")
        settled = convert.linearity(loop_array(data, transfers, vref))
        slow = convert.linearity(loop_array(data, transfers, vref, n_tau=[settle.AVAILABLE_NS / tau for tau in used]))
        loop = {"taus_ns": taus, "used_ns": used, "dnl_lsb": slow.dnl_max, "inl_lsb": slow.inl_max,
                "missing": len(slow.missing), "settled_dnl_lsb": settled.dnl_max, "settled_inl_lsb": settled.inl_max}
        print(f"dacsettle: behavioural loop with first-order settling at these time constants "
              f"({' '.join(f'{tau:.3f}' for tau in used)} ns, {settle.AVAILABLE_NS:g} ns to settle): largest |DNL| "
              f"{slow.dnl_max:.4f} LSB, |INL| {slow.inl_max:.4f} LSB, {len(slow.missing)} missing codes; "
              f"fully settled {settled.dnl_max:.4f} and {settled.inl_max:.4f} LSB")
    else:
        print("dacsettle: no step settles as a first-order lag, so no behavioural loop with settling")

    record = {"source": f"dacsettle --netlist {args.netlist} --header {args.header} --weights {args.weights}",
              "vref": vref, "lsb_mv": lsb * 1e3, "transfers": {port: list(values) for port, values in transfers.items()},
              "conversions": results, "loop": loop}
    write_atomic(work / RECORD, json.dumps(record, indent=2) + "\n")
    margin = row["margin_lsb"]
    if taus[0] is not None:
        print(f"tau_group1_ns = {taus[0]:.4f}")
    print(f"settle_lsb = {-margin:.5f}")
    print(f"settle_margin_lsb = {margin:.5f}")
    return 0


def bench_parser(prog, description):
    """Command line of a bench on the extracted sar_core: the run's netlist, header and folder, and the weights."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--netlist", required=True, help="netlist with .subckt sar_core ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="models, temperature and .param vdd of the run ($SIGNOFF_HEADER)")
    parser.add_argument("--work", required=True, help="folder for the deck, its log and waveforms ($SIGNOFF_DIR)")
    parser.add_argument("--weights", required=True, help="weights file")
    return parser


def run_bench(prog, command, args):
    """Run a bench's command; a bad input or file stops it with one line and status 2."""
    try:
        return command(args)
    except InputError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"{prog}: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        return 2


def main(argv=None):
    parser = bench_parser("dacsettle", "settling of sar_core's top plates after each driver step")
    parser.add_argument("--inputs", type=float, nargs="+", default=list(INPUTS),
                        help=f"inputs as fractions of the nominal window, each a conversion (default: {' '.join(map(str, INPUTS))})")
    return run_bench("dacsettle", dacsettle_command, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
