"""Carry bench"""

import json
import math
import os
import re
import shutil
import subprocess
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.core import dacsettle
from cadris.core.logic import controls as logic_controls
from cadris.files import InputError, read_json, read_text, write_atomic
from cadris.study import convert, decoder
from cadris.study.linearity import array_from_caps, header_vdd

DECK = "benches/carry.sp"
RTL = "rtl/sar_logic.v"
LOGIC = "sar_logic.vvp"
WAVES = "waves.txt"
RECORD = "carry.json"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Search: each edge from the loop's edge +-0.5 LSB, widened once to +-3 LSB, down to 0.05 LSB
BRACKET_LSB = 0.5
WIDENED_LSB = 3.0
RESOLUTION_LSB = 0.05

# A control must change at least this long before the next rising CLK edge
GUARD_NS = 1.0

# A decision read later than this before the falling edge may race it, and D may hold either value
RACE_NS = 0.5

# The second computation: the linearity bench's DNL at the same codes
AGREEMENT_LSB = 0.1

# A logic level read within this share of VDD from a rail; anything between is garbled
LEVEL_SHARE = 0.1

MEASURE = re.compile(r"(?m)^\s*(t_done|decision\d+|defaults\d+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?mi)^\s*error\b")
STOPPED = re.compile(r"(?mi)timestep too small.*$|simulation\(s\) aborted|^\s*fatal\b.*$")


@dataclass
class Conversion:
    vin: float
    code: int
    decisions: list
    defaults: int
    seconds: float = 0.0
    margin_ns: float = math.inf      # least time from a control's change to the next rising CLK edge
    order_ns: float = math.inf       # least time from a decision becoming valid to its controls' change
    folder: str = ""


@dataclass
class Edge:
    code: int                        # T(code), the lowest input whose code reaches code
    loop: float                      # the behavioural loop's edge (V)
    low: float = math.nan            # final bracket (V), code below and reached
    high: float = math.nan
    widened: bool = False
    ends: list = field(default_factory=list)    # (input, code) of every bracket end converted

    @property
    def found(self):
        return not math.isnan(self.low)

    @property
    def value(self):
        return (self.low + self.high) / 2


@dataclass
class Transition:
    decision: int
    code: int                        # the code above the flip; the codes around it are code - 1 and code
    flip: float                      # input (V) where the loop's decision flips
    loop_edges: list                 # T(code - 1), T(code), T(code + 1) of the loop (V)


PRINTING = threading.Lock()


def say(text):
    """Print one line whole, although conversions finish in several threads."""
    with PRINTING:
        print(text, flush=True)


# Behavioural loop

def loop_edge(array, code, low, high, steps=60):
    """Lowest input (V) between low and high whose loop code reaches code."""
    for _ in range(steps):
        middle = (low + high) / 2
        if int(convert.codes(array, middle)[0]) >= code:
            high = middle
        else:
            low = middle
    return high


def transitions(data, vref, decisions=1):
    """Inputs where decision j (1 .. decisions) of the ideal loop flips while the decisions before it hold,
    inside the nominal window, with the code above each flip and the loop's three edges around it."""
    array = convert.ideal(data, vref=vref)
    lsb = vref / data["total_lsb"]
    half = convert.window(data, vref)

    # Step by a quarter LSB, off every threshold, and find where the first differing decision is j
    grid = np.arange(-half + lsb / 8, half, lsb / 4)
    bits = convert.decisions(array, grid)
    found = []
    for index in range(len(grid) - 1):
        differ = np.nonzero(bits[index] != bits[index + 1])[0]
        if differ.size == 0 or differ[0] + 1 > decisions:
            continue
        decision = int(differ[0]) + 1
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if convert.decisions(array, middle)[0][decision - 1] == bits[index + 1][decision - 1]:
                high = middle
            else:
                low = middle
        # Read the codes a little away from the flip, which may sit on a code edge to within rounding
        below, above = int(convert.codes(array, grid[index])[0]), int(convert.codes(array, grid[index + 1])[0])
        if above != below + 1:
            raise InputError(f"the loop's codes around the flip of decision {decision} at {high / lsb:+.3f} LSB are "
                             f"{below} and {above}, not two neighbours")
        edges = [loop_edge(array, code, high - 4 * lsb, high + 4 * lsb) for code in (above - 1, above, above + 1)]
        found.append(Transition(decision, above, high, edges))
    return found


# Search

class Converter:
    """Conversions by input, each run once, jobs at a time. convert_one(vin) returns a Conversion."""

    def __init__(self, convert_one, jobs, lsb):
        self.convert_one = convert_one
        self.lsb = lsb
        self.pool = ThreadPoolExecutor(max(1, jobs))
        self.futures = {}
        self.lock = threading.Lock()
        self.error = None

    def run(self, vin):
        # Stop every search at the first conversion that fails, rather than after the others finish
        if self.error:
            raise self.error
        try:
            return self.convert_one(vin)
        except Exception as error:
            self.error = self.error or error
            raise

    def submit(self, vin):
        key = round(vin / self.lsb * 1e6)
        with self.lock:
            if self.error:
                raise self.error
            if key not in self.futures:
                self.futures[key] = self.pool.submit(self.run, vin)
            return self.futures[key]

    def __call__(self, *inputs):
        return [future.result() for future in [self.submit(vin) for vin in inputs]]

    def done(self):
        return sorted((future.result() for future in self.futures.values() if future.done() and not future.exception()),
                      key=lambda conversion: conversion.vin)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def find_edge(converter, code, loop, lsb, report=say):
    """T(code) by bisection. Both ends of the bracket are converted first and must straddle the edge; a
    bracket that does not is widened once, and then the edge is not found."""
    edge = Edge(code, loop)
    for half_width in (BRACKET_LSB, WIDENED_LSB):
        low, high = loop - half_width * lsb, loop + half_width * lsb
        below, above = converter(low, high)
        edge.ends += [(low, below.code), (high, above.code)]
        if below.code < code <= above.code:
            break
        report(f"carry: T({code}) not inside +-{half_width:g} LSB of the loop's edge: code {below.code} at "
               f"{low / lsb:+.3f} LSB and {above.code} at {high / lsb:+.3f} LSB")
        edge.widened = True
    else:
        return edge

    # Halve the bracket down to the resolution
    while high - low > RESOLUTION_LSB * lsb * (1 + 1e-9):
        middle = (low + high) / 2
        if converter(middle)[0].code >= code:
            high = middle
        else:
            low = middle
    edge.low, edge.high = low, high
    return edge


@dataclass
class Result:
    transition: Transition
    edges: list
    lsb: float

    @property
    def found(self):
        return all(edge.found for edge in self.edges)

    @property
    def widths(self):
        """Widths (LSB) of the codes below and above the transition."""
        values = [edge.value for edge in self.edges]
        return [(values[1] - values[0]) / self.lsb, (values[2] - values[1]) / self.lsb]

    @property
    def dnl(self):
        return max(abs(width - 1) for width in self.widths)

    @property
    def shift(self):
        """Common shift (LSB) of the three edges against the loop's."""
        return float(np.mean([(edge.value - edge.loop) / self.lsb for edge in self.edges]))


def measure(converter, transition, lsb, report=say):
    """The three edges around a transition, searched side by side."""
    codes = (transition.code - 1, transition.code, transition.code + 1)
    with ThreadPoolExecutor(len(codes)) as pool:
        futures = [pool.submit(find_edge, converter, code, loop, lsb, report) for code, loop in zip(codes, transition.loop_edges)]
        edges = [future.result() for future in futures]
    return Result(transition, edges, lsb)


# Deck

def check_deck(text, data, where):
    """The deck must instantiate sar_core with the ports of the weights file and run the logic of the set."""
    check_circuit(text, data, where)
    check_lines(text, {".param vin": r"\.param\s+vin\s*=.*"}, where)


def check_circuit(text, data, where):
    """Xdut connects sar_core's ports in the weights file's order, and Alogic has the logic's outputs."""
    joined = re.sub(r"\n\+", " ", text)
    instance = re.search(r"(?mi)^xdut\s+(.*)$", joined)
    expected = [port.lower() for port in dacsettle.expected_ports(data)]
    if not instance or instance.group(1).split()[:-1] != expected or instance.group(1).split()[-1].lower() != "sar_core":
        raise InputError(f"{where}: Xdut does not connect sar_core's {len(expected)} ports in the order that the weights file gives")
    logic = re.search(r"(?mi)^alogic\s+\[([^\]]*)\]\s*\[([^\]]*)\]", joined)
    outputs = (["sample"] + [name.lower() for name in logic_controls(data)] + [f"d{k}" for k in range(1, data["decisions"] + 1)]
               + ["done"] + [f"flag{bit}" for bit in reversed(range(data["decisions"].bit_length()))])
    if not logic or logic.group(2).split() != [f"{name}_d" for name in outputs]:
        raise InputError(f"{where}: Alogic does not have the {len(outputs)} outputs of the logic for the weights file")


def check_lines(text, lines, where):
    """Exactly one of each line that a run replaces, beside the two includes, {name: pattern}."""
    lines = {".include header.spice": r"\.include\s+header\.spice", ".include cells.spice": r"\.include\s+cells\.spice",
             **lines}
    for name, pattern in lines.items():
        if len(re.findall(rf"(?mi)^{pattern}$", text)) != 1:
            raise InputError(f"{where}: needs exactly one line {name}, which each run replaces")


def conversion_deck(template, header, netlist, vin):
    text = re.sub(r"(?mi)^\.include\s+header\.spice$", f".include {Path(header).resolve()}", template)
    text = re.sub(r"(?mi)^\.include\s+cells\.spice$", f".include {Path(netlist).resolve()}", text)
    return re.sub(r"(?mi)^\.param\s+vin\s*=.*$", f".param vin = {vin:.9e}", text)


def compile_logic(rtl, work):
    """The logic compiled by iverilog into the run folder."""
    read_text(rtl, "Verilog file")
    target = Path(work) / LOGIC
    target.unlink(missing_ok=True)
    done = subprocess.run([shutil.which("iverilog") or "iverilog", "-o", str(target), str(rtl)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise InputError(f"{rtl}: iverilog failed ({message[0] if message else f'exit {done.returncode}'})")
    return target


def read_measures(text, data, vdd, where):
    """Decisions (d_1 first) and the count of defaults read from the log, or one line saying why not."""
    found = {name.lower(): value for name, value in MEASURE.findall(text)}
    if "t_done" not in found:
        raise InputError(f"{where}: DONE never rose, so the conversion gave no code")
    width = data["decisions"].bit_length()
    names = [f"decision{k}" for k in range(1, data["decisions"] + 1)] + [f"defaults{bit}" for bit in range(width)]
    levels = {}
    for name in names:
        if name not in found:
            raise InputError(f"{where}: no {name} after DONE")
        try:
            value = float(found[name])
        except ValueError:
            raise InputError(f"{where}: {name} = {found[name]} is not a number") from None
        if abs(value) <= LEVEL_SHARE * vdd:
            levels[name] = 0
        elif abs(value - vdd) <= LEVEL_SHARE * vdd:
            levels[name] = 1
        else:
            raise InputError(f"{where}: {name} = {value:g} V is neither 0 nor VDD ({vdd:g} V)")
    decisions = [levels[f"decision{k}"] for k in range(1, data["decisions"] + 1)]
    defaults = sum(levels[f"defaults{bit}"] << bit for bit in range(width))
    return decisions, defaults


def read_waves(path):
    """{signal: values} of the wrdata file, time included."""
    path = Path(path)
    try:
        with open(path) as stream:
            names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in stream.readline().split()]
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError:
        raise InputError(f"{path}: ngspice wrote no waveforms") from None
    except ValueError as error:
        raise InputError(f"{path}: not a table of numbers ({error})") from None
    if not names or table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise InputError(f"{path}: expected {len(names)} finite columns under its names")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level):
    """(time, +1 rising or -1 falling) of every crossing of level, interpolated."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def timing(data, waves, decisions, vdd, where):
    """When each decision became valid and when its controls changed. Every control may change only after
    the decision that sets it is valid, or the falling edge that takes its default, and then once."""
    half = vdd / 2
    time = waves.get("time")
    needed = ["clk", "track", "sample", "outp", "outn", "done"] + [name.lower() for name in logic_controls(data)]
    missing = [name for name in needed if name not in waves]
    if time is None or missing:
        raise InputError(f"{where}: no waveform of {(missing or ['time'])[0]}")

    # Conversion span: SAMPLE falls after the input switches open, DONE rises at its end
    opened = [t for t, sense in crossings(time, waves["track"], 0.5) if sense < 0]
    sample = [t for t, sense in crossings(time, waves["sample"], half) if sense < 0]
    done = [t for t, sense in crossings(time, waves["done"], half) if sense > 0]
    if not opened or not sample or not done:
        raise InputError(f"{where}: the waveforms hold no fall of SAMPLE or rise of DONE")
    start, end = sample[-1], done[0]
    if start < opened[0]:
        raise InputError(f"{where}: SAMPLE falls at {start * 1e9:.2f} ns, before the input switches open at {opened[0] * 1e9:.2f} ns")

    clk = crossings(time, waves["clk"], half)
    rising = [t for t, sense in clk if sense > 0 and start < t < end]
    falling = [t for t, sense in clk if sense < 0 and start < t <= end + 1e-9]
    count = data["decisions"]
    if len(rising) != count:
        raise InputError(f"{where}: {len(rising)} rising CLK edges between SAMPLE and DONE, expected {count}")

    # Valid: the first output to fall while CLK is high, with the other still high
    outputs = {name: crossings(time, waves[name], half) for name in ("outp", "outn")}
    rows = []
    for index, edge in enumerate(rising):
        after = [t for t in falling if t > edge]
        if not after:
            raise InputError(f"{where}: CLK does not fall after decision {index + 1}")
        close = after[0]
        # An ideal comparator falls at the very crossing of CLK, so allow a picosecond of interpolation
        first = sorted((t, name) for name, found in outputs.items() for t, sense in found
                       if sense < 0 and edge - 1e-12 <= t < close)
        valid, sense = close, None
        if first:
            t, name = first[0]
            other = "outn" if name == "outp" else "outp"
            if np.interp(t, time, waves[other]) > half:
                valid, sense = t, 1 if name == "outp" else 0
        rows.append({"decision": index + 1, "rise_ns": edge * 1e9, "fall_ns": close * 1e9, "valid_ns": valid * 1e9,
                     "seen": sense, "bit": decisions[index]})
        if sense is not None and sense != decisions[index] and valid < close - RACE_NS * 1e-9:
            raise InputError(f"{where}: decision {index + 1} reads {decisions[index]} from D, but the comparator "
                             f"gave {sense} at {valid * 1e9:.2f} ns")

    # Changes of the controls while SAMPLE is low, each owned by its group
    group_of = {}
    for step in range(1, count):
        for positive in (0, 1):
            for port in dacsettle.moves(data, step, positive):
                group_of["d" + port[1:].lower()] = step
    changes = {}
    for name in needed[6:]:
        for t, sense in crossings(time, waves[name], half):
            if start < t < end:
                if name not in group_of:
                    raise InputError(f"{where}: {name.upper()} changes at {t * 1e9:.2f} ns, and no decision sets it")
                changes.setdefault(group_of[name], []).append((t, name))
    margin, order = math.inf, math.inf
    for step in range(1, count):
        expected = {"d" + port[1:].lower() for port in dacsettle.moves(data, step, decisions[step - 1])}
        seen = changes.get(step, [])
        if sorted(name for _, name in seen) != sorted(expected):
            raise InputError(f"{where}: after decision {step} = {decisions[step - 1]} the controls "
                             f"{' '.join(sorted(name.upper() for _, name in seen)) or 'none'} changed, where "
                             f"{' '.join(sorted(name.upper() for name in expected))} should")
        row = rows[step - 1]
        last = max(t for t, _ in seen)
        first = min(t for t, _ in seen)
        row["change_ns"] = last * 1e9
        row["after_valid_ns"] = (first - row["valid_ns"] * 1e-9) * 1e9
        row["before_edge_ns"] = (rising[step] - last) * 1e9
        margin = min(margin, row["before_edge_ns"])
        order = min(order, row["after_valid_ns"])
    return rows, margin, order


# One conversion in ngspice

class Bench:
    """Writes and runs one deck per conversion, each in a folder of its own with one ngspice thread."""

    def __init__(self, data, template, header, netlist, work, logic, vdd, report=say):
        self.data, self.template, self.header, self.netlist = data, template, header, netlist
        self.work, self.logic, self.vdd, self.report = Path(work), Path(logic), vdd, report
        self.lsb = vdd / data["total_lsb"]
        self.records = {}

    def __call__(self, vin):
        folder = self.work / f"lsb{vin / self.lsb:+.5f}"
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("run.log", "run.err", WAVES):
            (folder / name).unlink(missing_ok=True)
        shutil.copyfile(self.logic, folder / LOGIC)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(conversion_deck(self.template, self.header, self.netlist, vin))

        # Run ngspice; its warnings go apart, so they cannot break into a printed value
        began = clock.monotonic()
        with open(folder / "run.log", "w") as out, open(folder / "run.err", "w") as err:
            done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err,
                                  stdin=subprocess.DEVNULL)
        seconds = clock.monotonic() - began
        where = folder / "run.log"
        text = where.read_text(errors="replace")
        warnings = (folder / "run.err").read_text(errors="replace")
        stopped = STOPPED.search(text + warnings)
        if done.returncode != 0 or stopped:
            raise InputError(f"{folder / 'run.sp'}: ngspice stopped ({stopped.group(0).strip() if stopped else f'exit {done.returncode}'}); "
                             f"see {where} and {folder / 'run.err'}")
        decisions, defaults = read_measures(text, self.data, self.vdd, where)
        if ERROR.search(text + warnings):
            raise InputError(f"{folder / 'run.sp'}: ngspice reported an error; see {where} and {folder / 'run.err'}")
        rows, margin, order = timing(self.data, read_waves(folder / WAVES), decisions, self.vdd, folder / WAVES)
        code = int(decoder.decode(np.asarray(decisions), self.data))
        conversion = Conversion(vin, code, decisions, defaults, seconds, margin, order, str(folder))
        self.records[round(vin / self.lsb * 1e6)] = rows
        self.report(f"carry: {vin / self.lsb:+9.5f} LSB gives code {code} ({''.join(map(str, decisions))}), "
                    f"{defaults} defaults, control margin {margin:.2f} ns, {seconds:.1f} s")
        return conversion


def default_jobs():
    return max(1, min(3, len(os.sched_getaffinity(0))))


def setup(args, report=say):
    """Checked inputs and the bench that converts."""
    data, _ = cdac.read_weights(args.weights)
    vdd = header_vdd(args.header)
    dacsettle.check_ports(data, args.netlist, args.weights)
    template = read_text(args.deck, "deck")
    check_deck(template, data, args.deck)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    (work / RECORD).unlink(missing_ok=True)
    logic = compile_logic(args.rtl, work)
    return data, vdd, Bench(data, template, args.header, args.netlist, work, logic, vdd, report)


def single(args, report=say):
    """One conversion on the loop's edge at the transition of decision 1."""
    data, vdd, bench = setup(args, report)
    transition = transitions(data, vdd, 1)[0]
    vin = transition.loop_edges[1]
    report(f"carry: one conversion at T({transition.code}) of the loop, {vin * 1e3:+.4f} mV, where decision 1 flips; "
           f"codes {transition.code - 1} and {transition.code} lie around it")
    conversion = bench(vin)
    distance = max(0, transition.code - 1 - conversion.code, conversion.code - transition.code)
    report(f"carry: code {conversion.code}, {distance} codes outside the two, {conversion.defaults} decisions by default; "
           f"controls change {conversion.order_ns:.2f} ns or more after their decision and {conversion.margin_ns:.2f} ns "
           f"or more before the next rising CLK edge, against {GUARD_NS:g} ns")
    record = {"source": command_line(args), "vref": vdd, "transition": asdict(transition), "conversion": asdict(conversion),
              "timing": bench.records}
    write_atomic(Path(args.work) / RECORD, json.dumps(record, indent=2, default=str) + "\n")
    print(f"edge_code_distance = {distance}")
    print(f"flagged = {conversion.defaults}")
    print(f"timing_margin_ns = {conversion.margin_ns:.4f}")
    print(f"timing_order_ns = {conversion.order_ns:.4f}")
    return 0


def search(args, report=say):
    """The three edges around every transition of decisions 1 to args.decisions."""
    data, vdd, bench = setup(args, report)
    lsb = vdd / data["total_lsb"]
    found = transitions(data, vdd, args.decisions)
    report(f"carry: {len(found)} transitions of decisions 1 to {args.decisions}, {args.jobs} conversions at a time, "
           f"edges from the loop's +-{BRACKET_LSB:g} LSB (widened once to +-{WIDENED_LSB:g}) down to {RESOLUTION_LSB:g} LSB")
    converter = Converter(bench, args.jobs, lsb)
    try:
        results = [measure(converter, transition, lsb, report) for transition in found]
    finally:
        converter.close()
    conversions = converter.done()
    return finish(args, results, conversions, lsb, vdd, bench.records)


def finish(args, results, conversions, lsb, vdd, records=None, report=say):
    """Print every transition and the figures; no figure when an edge was not found."""
    for result in results:
        transition = result.transition
        edges = " ".join(f"T({edge.code}) {edge.value / lsb:+.3f}" if edge.found else f"T({edge.code}) none" for edge in result.edges)
        report(f"carry: decision {transition.decision} flips at {transition.flip / lsb:+.3f} LSB, codes "
               f"{transition.code - 1} and {transition.code}; edges (LSB) {edges}, loop "
               f"{' '.join(f'{value / lsb:+.3f}' for value in transition.loop_edges)}")
        if result.found:
            low, high = result.widths
            report(f"carry: widths {low:.3f} and {high:.3f} LSB, DNL {result.dnl:.3f} LSB, common shift {result.shift:+.3f} LSB")
    flagged = sum(conversion.defaults for conversion in conversions)
    seconds = [conversion.seconds for conversion in conversions]
    if seconds:
        report(f"carry: {len(conversions)} conversions, {np.mean(seconds):.1f} s each on average, "
               f"{flagged} decisions taken by default in all")
    missing = [result for result in results if not result.found]
    if missing:
        codes = [edge.code for result in missing for edge in result.edges if not edge.found]
        report(f"carry: no figure, because T({codes[0]}) did not lie inside +-{WIDENED_LSB:g} LSB of the loop's edge")
        return 1

    worst = max(results, key=lambda result: result.dnl)
    shift = max(results, key=lambda result: abs(result.shift))
    record = {"source": command_line(args), "vref": vdd, "lsb_v": lsb,
              "transitions": [{"decision": result.transition.decision, "code": result.transition.code,
                               "flip_v": result.transition.flip, "loop_edges_v": result.transition.loop_edges,
                               "edges": [asdict(edge) | {"value": edge.value} for edge in result.edges],
                               "widths_lsb": result.widths, "dnl_lsb": result.dnl, "shift_lsb": result.shift}
                              for result in results],
              "conversions": [asdict(conversion) for conversion in conversions], "timing": records or {}}
    if args.work:
        write_atomic(Path(args.work) / RECORD, json.dumps(record, indent=2, default=str) + "\n")
    print(f"dnl_lsb = {worst.dnl:.5f}")
    print(f"shift_lsb = {shift.shift:.5f}")
    print(f"flagged = {flagged}")
    if conversions and all(math.isfinite(conversion.margin_ns) for conversion in conversions):
        print(f"timing_margin_ns = {min(conversion.margin_ns for conversion in conversions):.4f}")
        print(f"timing_order_ns = {min(conversion.order_ns for conversion in conversions):.4f}")
    return 0


def command_line(args):
    return (f"cadris carry --netlist {args.netlist} --header {args.header} --weights {args.weights}"
            + (" --single" if args.single else f" --decisions {args.decisions}"))


# Second computation

def compare(record_path, caps_path, weights, report=say):
    """The carry bench's widths against the linearity bench's loop on its extracted array, at the same codes."""
    data, _ = cdac.read_weights(weights)
    record = read_json(record_path, "carry record")
    caps = read_json(caps_path, "linearity record")
    try:
        transitions_found = record["transitions"]
        matrix, vref = caps["caps_fF"], float(caps["vref"])
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{record_path} or {caps_path}: no transitions, caps_fF or vref") from None
    array = array_from_caps(data, matrix, caps_path, vref)
    found = convert.linearity(array)
    lsb = vref / data["total_lsb"]
    largest = 0.0
    for transition in transitions_found:
        try:
            codes, widths = (int(transition["code"]) - 1, int(transition["code"])), [float(value) for value in transition["widths_lsb"]]
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{record_path}: a transition without its code or widths_lsb") from None
        if len(widths) != 2 or not 1 <= codes[0] < codes[1] <= 2 ** data["bits"] - 2:
            raise InputError(f"{record_path}: transition at code {codes[1]} needs two widths of inner codes")
        for code, width in zip(codes, widths):
            loop_width = found.widths[code] / lsb
            endpoint = float(found.dnl[code - 1])
            difference = (width - 1) - (loop_width - 1)
            largest = max(largest, abs(difference))
            report(f"carry compare: code {code}: carry {width - 1:+.4f} LSB, linearity {loop_width - 1:+.4f} LSB "
                   f"(endpoint fit {endpoint:+.4f}), difference {difference:+.4f} LSB")
    verdict = "within" if largest <= AGREEMENT_LSB else "beyond"
    report(f"carry compare: largest difference {largest:.4f} LSB, {verdict} {AGREEMENT_LSB:g} LSB")
    print(f"dnl_difference_lsb = {largest:.5f}")
    return 0 if largest <= AGREEMENT_LSB else 1


def carry_command(args):
    if args.compare:
        if not args.linearity:
            raise InputError("--compare needs --linearity, the linearity bench's caps.json")
        return compare(args.compare, args.linearity, args.weights)
    for option in ("netlist", "header", "work"):
        if not getattr(args, option):
            raise InputError(f"--{option} is needed for a run")
    if args.jobs is None:
        args.jobs = default_jobs()
    if args.jobs < 1 or args.decisions < 1:
        raise InputError(f"--jobs {args.jobs} and --decisions {args.decisions} must both be at least 1")
    if args.single:
        return single(args)
    return search(args)
