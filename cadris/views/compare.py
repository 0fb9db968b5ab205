"""The Verilog-A model against the transistor level"""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

from cadris.comparator import gmid, predict
from cadris.files import InputError, read_json, read_text, write_atomic
from cadris.views import model

DELAY_LIMIT = 0.10
CODE_LIMIT = 1
REVERSED_V = -10e-3
REVERSE_NS = 5.0
HOLD_NS = 7.9
RESET_NS = 15.9
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
MEASURE = re.compile(r"(?m)^compare: (\w+) (\w+) (\w+) = (\S+)$")


@dataclass
class Check:
    name: str
    transistor: str
    model: str
    passed: bool
    note: str = ""


@dataclass
class Comparison:
    checks: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.checks) and all(check.passed for check in self.checks)


def compile_model(source, work):
    """The model compiled by OpenVAF into the run folder."""
    read_text(source, "Verilog-A model")
    if shutil.which("openvaf") is None:
        raise InputError("openvaf: not found on PATH")
    target = Path(work).resolve() / "sar_core.osdi"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(Path(source).resolve()), "-o", str(target)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not target.is_file():
        lines = [line for line in re.sub(r"\x1b\[[0-9;]*m", "", done.stderr + done.stdout).splitlines() if "error" in line]
        raise InputError(f"{source}: openvaf failed ({lines[0].strip() if lines else f'exit {done.returncode}'})")
    return target


def run_deck(deck, folder):
    """One ngspice run with one thread; returns the log, or one line saying why it failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    problem = re.search(r"(?mi)^.*\b(error|fatal|timestep too small)\b.*$", text)
    if done.returncode != 0 or problem:
        raise InputError(f"{folder / 'run.sp'}: ngspice failed ({problem[0].strip() if problem else f'exit {done.returncode}'}); "
                         f"see {folder / 'run.log'}")
    return text


# Both comparators on one input, each with the load of a logic gate
PAIR = """Xdut inp inn clk clkb outp_x outn_x vdd vss comparator
Ndut inp inn clk clkb outp_m outn_m vdd vss comparator_va
Cloadp_x outp_x vss 10f
Cloadn_x outn_x vss 10f
Cloadp_m outp_m vss 10f
Cloadn_m outn_m vss 10f
"""


def decision_deck(osdi, cell, header, level):
    """Both comparators side by side on one input: +1 mV, reversed after the decision, then a reset."""
    return f"""* The Verilog-A comparator beside the extracted one at {level:.6f} of VDD
{header}{cell}
.model comparator_va sar_core_comparator
.param vcm = {{{level:.6f} * vdd}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 0.5n 20p 20p 8n 16n)
Vclkb clkb 0 pulse({{vdd}} 0 0.5n 20p 20p 8n 16n)
Vdiff diff 0 pwl(0 {model.INPUT_V:g} {REVERSE_NS:g}n {model.INPUT_V:g} {REVERSE_NS + 0.1:g}n {REVERSED_V:g})
Binp inp 0 v = {{vcm}} + v(diff) / 2
Binn inn 0 v = {{vcm}} - v(diff) / 2
{PAIR}.control
pre_osdi {osdi}
tran 5p 16.4n
let half = v(vdd)[0] / 2
meas tran tclk when v(clk) = $&half rise = 1
foreach dut x m
  meas tran fall when v(outn_$dut) = $&half fall = 1
  let delay = (fall - tclk) * 1e9
  echo "compare: $dut delay ns = $&delay"
  meas tran p_hold find v(outp_$dut) at = {HOLD_NS:g}n
  meas tran n_hold find v(outn_$dut) at = {HOLD_NS:g}n
  meas tran p_reset find v(outp_$dut) at = {RESET_NS:g}n
  meas tran n_reset find v(outn_$dut) at = {RESET_NS:g}n
  echo "compare: $dut outp hold = $&p_hold"
  echo "compare: $dut outn hold = $&n_hold"
  echo "compare: $dut outp reset = $&p_reset"
  echo "compare: $dut outn reset = $&n_reset"
end
.endc
.end
"""


def sweep_deck(osdi, cell, header, level, inputs):
    """Both comparators' decision times over a list of inputs at one common mode, for information."""
    values = " ".join(f"{value:g}" for value in inputs)
    return f"""* Decision time against input of the Verilog-A and the extracted comparator at {level:.6f} of VDD
{header}{cell}
.model comparator_va sar_core_comparator
.param vcm = {{{level:.6f} * vdd}}
.param vid = {inputs[0]:g}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 0.5n 20p 20p 8n 16n)
Vclkb clkb 0 pulse({{vdd}} 0 0.5n 20p 20p 8n 16n)
Vinp inp 0 {{vcm + vid / 2}}
Vinn inn 0 {{vcm - vid / 2}}
{PAIR}.control
pre_osdi {osdi}
let index = 0
foreach vid {values}
  alterparam vid = $vid
  reset
  tran 5p 8n
  let half = v(vdd)[0] / 2
  meas tran tclk when v(clk) = $&half rise = 1
  foreach dut x m
    meas tran fall when v(outn_$dut) = $&half fall = 1
    let delay = (fall - tclk) * 1e9
    echo "compare: $dut delay$&index ns = $&delay"
  end
  let index = index + 1
end
.endc
.end
"""


def noise_deck(osdi, header, level, band_hz):
    """The static case of the model (CLK and CLKB high), .noise from its input to v(OUTP, OUTN)."""
    return f"""* Input-referred noise of the Verilog-A comparator in its static case
{header}.model comparator_va sar_core_comparator
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 {{vdd}}
Vclkb clkb 0 {{vdd}}
Vcm cm 0 {{{level:.6f} * vdd}}
Vinn inn cm 0
Vdiff inp inn dc 0 ac 1
Ndut inp inn clk clkb outp outn vdd vss comparator_va
.control
pre_osdi {osdi}
noise v(outp, outn) vdiff lin 200 1k {band_hz:.6e}
setplot noise2
let vn_mv = inoise_total * 1e3
echo "compare: m noise vn_mv = $&vn_mv"
.endc
.end
"""


def measures(text, where):
    found = {}
    for dut, first, second, value in MEASURE.findall(text):
        key = (dut, f"{first} {second}")
        if key in found:
            raise InputError(f"{where}: two values of {dut} {first} {second}")
        found[key] = model.number(value, f"{dut} {first} {second}", where)
    return found


def judge_decision(found, level_name, vdd, where, limit=DELAY_LIMIT):
    """Checks of one window end: decision, delay, hold and reset of both comparators."""
    half = vdd / 2
    checks = []
    for dut in ("x", "m"):
        for key in ("delay ns", "outp hold", "outn hold", "outp reset", "outn reset"):
            if (dut, key) not in found:
                raise InputError(f"{where}: no {key} of the {'extracted' if dut == 'x' else 'model'} comparator")
    transistor, behaviour = found[("x", "delay ns")], found[("m", "delay ns")]
    if not transistor > 0:
        raise InputError(f"{where}: the extracted comparator gave delay {transistor:g} ns at +1 mV")
    difference = behaviour / transistor - 1
    checks.append(Check(f"delay at +1 mV, {level_name}", f"{transistor:.4f} ns", f"{behaviour:.4f} ns",
                        abs(difference) <= limit, f"{difference:+.1%} against +-{limit:.0%}"))
    held = {dut: found[(dut, "outp hold")] > half and found[(dut, "outn hold")] < half for dut in ("x", "m")}
    checks.append(Check(f"OUTN low, OUTP high at {HOLD_NS:g} ns after the input reversed to {REVERSED_V * 1e3:g} mV, {level_name}",
                        "held" if held["x"] else "lost", "held" if held["m"] else "lost", held["x"] and held["m"]))
    reset = {dut: found[(dut, "outp reset")] > half and found[(dut, "outn reset")] > half for dut in ("x", "m")}
    checks.append(Check(f"both outputs high at {RESET_NS:g} ns with CLK low, {level_name}",
                        "high" if reset["x"] else "not high", "high" if reset["m"] else "not high", reset["x"] and reset["m"]))
    return checks


def compare_comparator(osdi, netlist, ends, work, limits):
    corner = model.tt_corner(limits)
    library = gmid.kit_library("sky130", os.environ.get("PDK_ROOT"))
    header = predict.header(corner, library)
    cell = model.comparator_cell(netlist)
    checks = []
    for name in ("cm_low", "cm_high"):
        folder = Path(work) / f"decision_{name}"
        print(f"compare: +1 mV at {name} ({ends[name]:.4f} of VDD), both comparators in {folder}", flush=True)
        text = run_deck(decision_deck(osdi, cell, header, ends[name]), folder)
        checks += judge_decision(measures(text, folder / "run.log"), name, corner.vdd, folder / "run.log")
    return checks


def delay_against_input(osdi, netlist, ends, work, limits, inputs=(10e-3, 1e-3, 0.1e-3, 0.01e-3)):
    """{end: [(input V, transistor ns, model ns)]}, for information."""
    corner = model.tt_corner(limits)
    header = predict.header(corner, gmid.kit_library("sky130", os.environ.get("PDK_ROOT")))
    cell = model.comparator_cell(netlist)
    table = {}
    for name in ("cm_low", "cm_high"):
        folder = Path(work) / f"sweep_{name}"
        print(f"compare: decision time against input at {name} in {folder}", flush=True)
        found = measures(run_deck(sweep_deck(osdi, cell, header, ends[name], inputs), folder), folder / "run.log")
        table[name] = [(value, found.get(("x", f"delay{index} ns")), found.get(("m", f"delay{index} ns")))
                       for index, value in enumerate(inputs)]
    return table


def model_parameters(source):
    """The parameters of the comparator module written in the model file."""
    text = read_text(source, "Verilog-A model")
    found = {}
    for name in ("vn", "t_noise", "cm_high"):
        values = re.findall(rf"(?m)^\s*parameter real {name} = (\S+?)(?: from .*)?;", text)
        if not values:
            raise InputError(f"{source}: no parameter {name}")
        found[name] = model.number(values[0], f"parameter {name}", source)
    return found


def check_noise(osdi, source, work, limits):
    """The model's input-referred noise from .noise against its own vn, within 2 %."""
    parameters = model_parameters(source)
    corner = model.tt_corner(limits)
    header = f".temp {corner.temp:g}\n.param vdd = {corner.vdd:g}\n"
    folder = Path(work) / "noise"
    print(f"compare: .noise of the model's static case in {folder}", flush=True)
    text = run_deck(noise_deck(osdi, header, parameters["cm_high"], 1 / (2 * parameters["t_noise"])), folder)
    found = measures(text, folder / "run.log")
    if ("m", "noise vn_mv") not in found:
        raise InputError(f"{folder / 'run.log'}: no noise figure")
    measured, expected = found[("m", "noise vn_mv")], parameters["vn"] * 1e3
    difference = measured / expected - 1
    return Check("input-referred noise in .noise, static case", f"{expected:.4f} mV (parameter vn)", f"{measured:.4f} mV",
                 abs(difference) <= 0.02, f"{difference:+.1%} against +-2%")


def wrapper(ports):
    """A .subckt sar_core around the model, for decks that instantiate the block by name."""
    lines = [".model sar_core_va sar_core", ".subckt sar_core " + " ".join(ports),
             "Nmodel " + " ".join(ports) + " sar_core_va", ".ends"]
    return "\n".join(lines) + "\n"


def convert(osdi, source_netlist, header, vin, work, weights="build/w10.json", deck="benches/carry.sp", rtl="rtl/sar_logic.v"):
    """One conversion of the model with the SAR logic, through the carry bench's own deck and reader."""
    from cadris.array import cdac
    from cadris.core import carry

    data, _ = cdac.read_weights(weights)
    vdd = carry.header_vdd(header)
    ports = model.subckt_ports(source_netlist)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "sar_core_model.spice"
    netlist.write_text("* sar_core as its Verilog-A model\n" + wrapper(ports))
    template = read_text(deck, "deck")
    carry.check_deck(template, data, deck)
    if len(re.findall(r"(?m)^\.control\s*$", template)) != 1:
        raise InputError(f"{deck}: needs exactly one .control line")
    template = re.sub(r"(?m)^\.control\s*$", f".control\npre_osdi {osdi}", template)
    logic = carry.compile_logic(rtl, work)
    bench = carry.Bench(data, template, header, netlist, work, logic, vdd, carry.say)
    return bench(vin)


def carry_reference(record_path):
    """The first edge that the carry bench found: its input (the middle of its final bracket) and the codes either side."""
    record = read_json(record_path, "carry record")
    try:
        edge = record["transitions"][0]["edges"][0]
        low, high, code = float(edge["low"]), float(edge["high"]), int(edge["code"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise InputError(f"{record_path}: no first edge under transitions[0].edges[0] ({error})") from None
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise InputError(f"{record_path}: the first edge has no bracket ({low}, {high})")
    return {"vin": (low + high) / 2, "code": code, "low": low, "high": high}


def code_distance(code, edge_code):
    """Codes between a conversion's code and the two that meet at the edge T(edge_code)."""
    return max(0, edge_code - 1 - code, code - edge_code)


def check_conversion(osdi, source_netlist, header, reference, work, **files):
    print(f"compare: one conversion of the model at {reference['vin'] * 1e3:+.5f} mV, the carry bench's edge T({reference['code']})",
          flush=True)
    conversion = convert(osdi, source_netlist, header, reference["vin"], Path(work) / "conversion", **files)
    distance = code_distance(conversion.code, reference["code"])
    return Check(f"code at T({reference['code']}) = {reference['vin'] * 1e3:+.5f} mV", f"{reference['code'] - 1} or {reference['code']}",
                 str(conversion.code), distance <= CODE_LIMIT, f"{distance} codes outside the two, against {CODE_LIMIT}")


def report(comparison, where):
    print(f"{'check':80s} {'transistor level':>22s} {'model':>12s}  verdict")
    for check in comparison.checks:
        print(f"{check.name:80s} {check.transistor:>22s} {check.model:>12s}  {'met' if check.passed else 'MISSED'} {check.note}")
    write_atomic(Path(where) / "compare.json", json.dumps([asdict(check) for check in comparison.checks], indent=2) + "\n")
    print(f"compare: {'every check met' if comparison.passed else 'a check missed'}; figures in {Path(where) / 'compare.json'}")


def compare_command(args, source):
    run = Path(args.run or "")
    if not args.run or not run.is_dir():
        raise InputError(f"--run {args.run}: no such run folder")
    ends = model.window(args.window)
    work = Path(args.work) / "compare"
    osdi = compile_model(source, work)
    comparison = Comparison()
    comparison.checks += compare_comparator(osdi, run / "netlists" / "comparator.spice", ends, work, args.limits)
    comparison.checks.append(check_noise(osdi, source, work, args.limits))
    reference = carry_reference(run / "spec" / "carry" / model.CORNER / "carry.json")
    header = run / "spec" / "carry" / model.CORNER / "header.spice"
    comparison.checks.append(check_conversion(osdi, args.netlist, header, reference, work))
    report(comparison, work)

    # Print the decision time against input beside the checks, unjudged
    table = delay_against_input(osdi, run / "netlists" / "comparator.spice", ends, work, args.limits)
    print(f"{'end':8s} {'input (mV)':>10s} {'transistor (ns)':>16s} {'model (ns)':>11s}")
    for name, rows in table.items():
        for value, transistor, behaviour in rows:
            print(f"{name:8s} {value * 1e3:10g} {transistor if transistor is not None else float('nan'):16.4f} "
                  f"{behaviour if behaviour is not None else float('nan'):11.4f}")
    write_atomic(work / "delay.json", json.dumps(table, indent=2) + "\n")
    return 0 if comparison.passed else 1
