"""Predicted offset, shift, decision time and energy of a comparator sizing"""

import math
import numbers
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy import integrate, special

from cadris.comparator import gmid
from cadris.comparator.schematic import TOPOLOGY
from cadris.files import InputError

ROOT = Path(__file__).resolve().parents[2]

# Devices whose mismatch moves the trip point; the second of each pair mirrors the first
MATCHED = ("Min1", "Mmid1", "Mlatn1", "Mlatp1", "Mpre1", "Minvn1", "Minvp1")
PROBE_MV = 10.0
SEARCH_MV = 24.0
HALVINGS = 14

# Latch regeneration near the trip point. Times run from the start of the CLK edge, so the offset
# bench's read at 7.9 ns is 7.4 ns after it.
EDGE_NS = 0.5
READ_NS = 7.9
LATCH_STOP_NS = 200.0
LATCH_STEP_PS = 10
REFERENCE_V = 1e-4
DECIDE_V = 1e-5
TRIP_HALVINGS = 30
# Take the slope within 1 uV of the trip point, where the latch regenerates from its symmetric point.
# Between 1 mV and 0.1 mV the first stage still sets the time, and the slope reads 3 to 4 times low.
SLOPE_V = (1e-6, 1e-7)
# Latch-node difference between which the growth from the symmetric point is fitted
GROWTH_V = (1e-3, 1e-2)


def largest_over(n):
    """Expected largest |x| over n draws of a unit normal: the integral over x > 0 of 1 - (2 Phi(x) - 1)^n."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 1:
        raise InputError(f"largest over n = {n!r}: n must be a whole number of samples, 1 or more")
    value, error = integrate.quad(lambda x: 1 - special.erf(x / math.sqrt(2)) ** int(n), 0, math.inf)
    if not error < 1e-6:
        raise InputError(f"largest over n = {n}: the integral did not converge (error {error:.2g})")
    return value


def diffusion(w, nf):
    """Drain and source areas and perimeters as the schematic writes them (0.29 um contacted diffusion)."""
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (drains * finger * 0.29, sources * finger * 0.29, 2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29))


def netlist(sizes, probes=False, wiring=()):
    """The comparator as a SPICE subcircuit, with the wiring capacitors given. With probes, every matched
    device's gate is fed through a source {probe_NAME} that shifts its threshold by that many volts (a
    higher |VT| for a positive value)."""
    lines = [".subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS"]
    for name, (model, drain, gate, source, bulk, _place) in TOPOLOGY.items():
        w, l, nf = sizes[name]
        ad, as_, pd, ps = diffusion(w, nf)
        if probes and name in MATCHED:
            # An NMOS sees its gate lowered and a PMOS raised, so both move away from conduction
            sign = "-" if model.startswith("n") else ""
            lines.append(f"Vprobe_{name} {gate}_{name} {gate} {{{sign}probe_{name}}}")
            gate = f"{gate}_{name}"
        lines.append(f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={l:g} W={w:g} nf={nf} "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} nrd={0.29 / w:.6g} nrs={0.29 / w:.6g}")
    lines += list(wiring)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def header(corner, library, seed=None):
    lines = [f".lib {library} {corner.process}", f".temp {corner.temp:g}", f".param vdd = {corner.vdd:g}"]
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def search_block(device):
    """Control lines that bisect the trip point, with the device's probe raised when one is named."""
    label = device or "none"
    lines = []
    if device:
        lines.append(f"alterparam probe_{device} = {PROBE_MV / 1000:g}")
    lines += [f"let low = -{SEARCH_MV / 1000:g}", f"let high = {SEARCH_MV / 1000:g}", "let step = 0",
              f"while step < {HALVINGS + 2}",
              "  let vin = (low + high) / 2",
              f"  if step = {HALVINGS}", f"    let vin = -{SEARCH_MV / 1000:g}", "  end",
              f"  if step = {HALVINGS + 1}", f"    let vin = {SEARCH_MV / 1000:g}", "  end",
              "  alterparam vid = $&vin", "  reset", "  tran 10p 8n",
              "  meas tran vp find v(outp) at = 7.9n", "  meas tran vn find v(outn) at = 7.9n",
              "  let half = v(vdd)[0] / 2",
              "  let positive = 0", "  if vn < half", "    if vp > half", "      let positive = 1", "    end", "  end",
              "  let negative = 0", "  if vp < half", "    if vn > half", "      let negative = 1", "    end", "  end",
              # An input within microvolts of the trip point leaves the latch undecided at 7.9 ns, so the
              # search ends there; only the two bound checks must decide.
              f"  if step < {HALVINGS}",
              "    if positive + negative <> 1", "      let low = vin", "      let high = vin", "    end",
              "    if positive = 1", "      let high = vin", "    end",
              "    if negative = 1", "      let low = vin", "    end", "  end",
              f"  if step >= {HALVINGS}", "    if positive + negative <> 1",
              f"      echo \"sensitivity: no clear decision for {label} at $&vin V\"", "      let valid = 0", "    end", "  end",
              f"  if step = {HALVINGS}", "    if positive = 1",
              f"      echo \"sensitivity: trip point of {label} below the search\"", "      let valid = 0", "    end", "  end",
              f"  if step = {HALVINGS + 1}", "    if negative = 1",
              f"      echo \"sensitivity: trip point of {label} above the search\"", "      let valid = 0", "    end", "  end",
              "  let step = step + 1", "end",
              "let trip = (low + high) / 2",
              f"echo \"sensitivity: {label} trip $&trip V\""]
    if device:
        lines.append(f"alterparam probe_{device} = 0")
    return lines


def sensitivity_deck(sizes, corner, library, level, wiring=()):
    """Trip point of the nominal comparator at one common-mode level (fraction of VDD), once bare and
    once with each matched device's threshold raised by PROBE_MV."""
    probes = "\n".join(f".param probe_{name} = 0" for name in MATCHED)
    control = ["let valid = 1", "let low = 0", "let high = 0", "let step = 0", "let vin = 0", "let trip = 0",
               "let positive = 0", "let negative = 0"]
    for device in (None, *MATCHED):
        control += search_block(device)
    control += ["if valid = 0", "  echo \"sensitivity: failed\"", "end"]
    return f"""* Trip-point sensitivity to each device's threshold at {level:.6f} of VDD, {corner.name}
{header(corner, library)}{netlist(sizes, True, wiring)}{probes}
.param vid = 0
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 0.5n 20p 20p 8n 16n)
Vclkb clkb 0 pulse({{vdd}} 0 0.5n 20p 20p 8n 16n)
Vinp inp 0 {{{level} * vdd + vid / 2}}
Vinn inn 0 {{{level} * vdd - vid / 2}}
Xdut inp inn clk clkb outp outn vdd vss comparator
Cloadp outp vss 10f
Cloadn outn vss 10f
.control
{chr(10).join(control)}
.endc
.end
"""


TRIP_LINE = re.compile(r"^sensitivity: (\w+) trip (\S+) V$", re.MULTILINE)


def read_sensitivity(text, where):
    """{device: dV_trip / dVT} from a sensitivity run; a missing or garbled device is an error."""
    if "sensitivity: failed" in text or "sensitivity: no clear decision" in text:
        raise InputError(f"{where}: the trip-point search failed")
    trips = {}
    for device, value in TRIP_LINE.findall(text):
        try:
            trips[device] = float(value)
        except ValueError:
            raise InputError(f"{where}: trip point {value!r} of {device} is not a number") from None
    missing = [name for name in ("none", *MATCHED) if name not in trips]
    if missing:
        raise InputError(f"{where}: no trip point for {missing[0]}")
    bare = trips["none"]
    return {name: (trips[name] - bare) / (PROBE_MV / 1000) for name in MATCHED}, bare


def sigma_vt(pelgrom, model, w, l, nf):
    """One device's threshold sigma (V) by the kit's law, with its size factor on the finger width."""
    record = pelgrom["devices"][model]
    constant = record["constant_mv_um"] * 1e-3
    factor = 1.0
    if model == "nfet_01v8":
        finger = w / nf
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / finger + 0.965) * (0.001 * 56 / (finger * l) + 0.999)
    return constant * factor / math.sqrt(w * l)


def mismatch_figures(sizes, pelgrom, low, high):
    """Offset sigma and rms shift (V) from the sensitivities at both ends of the window. Each matched
    pair contributes twice, once for each of its two independent devices."""
    variance_low = variance_shift = 0.0
    terms = {}
    for name in MATCHED:
        model = TOPOLOGY[name][0]
        sigma = sigma_vt(pelgrom, model, *sizes[name])
        variance_low += 2 * (low[name] * sigma) ** 2
        variance_shift += 2 * ((high[name] - low[name]) * sigma) ** 2
        terms[name] = {"sigma_vt_mv": sigma * 1e3, "gain_low": low[name], "gain_high": high[name]}
    return math.sqrt(variance_low), math.sqrt(variance_shift), terms


@dataclass
class Run:
    name: str
    folder: Path
    deck: str


def run_all(runs, jobs):
    """Run every deck in its own folder with one thread each; returns {name: log text}."""
    def one(run):
        job = gmid.Job(run.name, run.folder, run.deck, ())
        status = gmid.run_job(shutil.which("ngspice") or "ngspice", job)
        text = (run.folder / "run.log").read_text(errors="replace")
        if status != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", text):
            raise InputError(f"{run.folder / 'run.sp'}: ngspice failed; see {run.folder / 'run.log'}")
        return run.name, text
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, runs))


def bench_deck(bench, sizes, corner, library, window, wiring=()):
    """One of the project's benches on the candidate's schematic, with the models and window inlined."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.include \.\./cells/comparator\.spice$", lambda _m: netlist(sizes, False, wiring), body)
    body = re.sub(r"(?m)^\.include cm_window\.spice$", lambda _m: window, body)
    body = re.sub(r"(?m)^\.param vdd = .*$", "", body)
    return f"{title}\n{header(corner, library)}{body}"


VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


def printed(text, name, where):
    found = [float(value) for key, value in VALUE.findall(text) if key == name]
    if len(found) != 1:
        raise InputError(f"{where}: {len(found)} values of {name}, expected one")
    return found[0]


def default_jobs():
    return len(os.sched_getaffinity(0))


# Latch regeneration

def trip_block(label, level):
    """Control lines that move the window end to the level and bisect the input at which the latch nodes
    are level at the read time. The bounds are run last and must decide opposite ways."""
    # The bisection keeps the long runs' step, because the step alone moves the trip point by about 0.1 uV
    return [f"alterparam level = {level:.6f}",
            f"let low = -{SEARCH_MV / 1000:g}", f"let high = {SEARCH_MV / 1000:g}", "let step = 0",
            f"while step < {TRIP_HALVINGS + 2}",
            "  let vin = (low + high) / 2",
            f"  if step = {TRIP_HALVINGS}", f"    let vin = -{SEARCH_MV / 1000:g}", "  end",
            f"  if step = {TRIP_HALVINGS + 1}", f"    let vin = {SEARCH_MV / 1000:g}", "  end",
            "  alterparam vid = $&vin", "  reset", f"  tran {LATCH_STEP_PS}p 8n",
            f"  meas tran node_n find v(xdut.latn) at = {READ_NS:g}n",
            f"  meas tran node_p find v(xdut.latp) at = {READ_NS:g}n",
            f"  if step < {TRIP_HALVINGS}",
            "    if node_n > node_p", "      let high = vin", "    else", "      let low = vin", "    end", "  end",
            f"  if step = {TRIP_HALVINGS}", "    if node_n > node_p",
            f"      echo \"latch: {label} trip point below the search\"", "      let valid = 0", "    end", "  end",
            f"  if step = {TRIP_HALVINGS + 1}", "    if node_n < node_p",
            f"      echo \"latch: {label} trip point above the search\"", "      let valid = 0", "    end", "  end",
            "  let step = step + 1", "end",
            "let trip = (low + high) / 2",
            f"echo \"latch: {label} trip $&trip V\""]


def decide_block(label, offset):
    """Control lines that run the input offset above the trip point and print when OUTN falls."""
    stop = LATCH_STOP_NS
    return [f"let vin = trip + {offset:g}", "alterparam vid = $&vin", "reset", f"tran {LATCH_STEP_PS}p {stop:g}n",
            "let half = v(vdd)[0] / 2",
            f"meas tran fell find v(outn) at = {stop - 0.1:g}n",
            f"meas tran kept find v(outp) at = {stop - 0.1:g}n",
            "if fell < half",
            "  if kept > half",
            "    meas tran crossing when v(outn) = $&half fall = 1",
            f"    let delay = crossing * 1e9 - {EDGE_NS:g}",
            f"    echo \"latch: {label} {offset:g} V decides at $&delay ns\"",
            "  else",
            f"    echo \"latch: {label} {offset:g} V leaves both outputs low\"", "    let valid = 0",
            "  end",
            "else",
            "  if kept < half",
            f"    echo \"latch: {label} {offset:g} V decides the wrong way\"", "    let valid = 0",
            "  else",
            f"    echo \"latch: {label} {offset:g} V undecided\"",
            "  end",
            "end"]


def latch_frame(title, sizes, corner, library, control, wiring=(), cell=None):
    """A deck around the comparator with CLK held high for the whole run and the window end as a parameter.
    A given cell (the text of a comparator subcircuit, such as an extracted one) replaces the sizes' own."""
    width = LATCH_STOP_NS + 1
    start = ["let valid = 1", "let low = 0", "let high = 0", "let step = 0", "let vin = 0", "let trip = 0"]
    return f"""* {title}, {corner.name}
{header(corner, library)}{cell or netlist(sizes, False, wiring)}
.param level = 0.5
.param vid = 0
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} {EDGE_NS:g}n 20p 20p {width:g}n {2 * width:g}n)
Vclkb clkb 0 pulse({{vdd}} 0 {EDGE_NS:g}n 20p 20p {width:g}n {2 * width:g}n)
Vinp inp 0 {{level * vdd + vid / 2}}
Vinn inn 0 {{level * vdd - vid / 2}}
Xdut inp inn clk clkb outp outn vdd vss comparator
Cloadp outp vss 10f
Cloadn outn vss 10f
.control
{chr(10).join(start + control)}
if valid = 0
  echo "latch: failed"
end
.endc
.end
"""


def latch_deck(sizes, corner, library, window, wiring=(), cell=None):
    """Decision times at both ends of the window for inputs REFERENCE_V and SLOPE_V above the trip point."""
    control = []
    for end in ("cm_low", "cm_high"):
        control += trip_block(end, window[end])
        for offset in (REFERENCE_V, *SLOPE_V):
            control += decide_block(end, offset)
    return latch_frame("Latch regeneration near the trip point at both ends of the window", sizes, corner, library,
                       control, wiring, cell)


def symmetric_deck(sizes, corner, library, end, level, wiring=()):
    """The latch started at its symmetric point (input on the trip point), with the times at which the
    difference of the latch nodes last rises through each end of GROWTH_V, and a direct run at DECIDE_V."""
    small, large = GROWTH_V
    control = trip_block(end, level)
    control += ["alterparam vid = $&trip", "reset", f"tran {LATCH_STEP_PS}p {LATCH_STOP_NS:g}n",
                "let difference = abs(v(xdut.latn) - v(xdut.latp))",
                "meas tran widest max difference",
                f"if widest > {large:g}",
                f"  meas tran grows_from when difference = {small:g} rise = LAST",
                f"  meas tran grows_to when difference = {large:g} rise = LAST",
                "  let from_ns = grows_from * 1e9", "  let to_ns = grows_to * 1e9",
                f"  echo \"latch: {end} symmetric growth from $&from_ns ns to $&to_ns ns\"",
                "else",
                f"  echo \"latch: {end} symmetric start stays balanced\"", "  let valid = 0",
                "end"]
    control += decide_block(end, DECIDE_V)
    return latch_frame("Latch regeneration from its symmetric point", sizes, corner, library, control, wiring)


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRIP_LINE_LATCH = re.compile(r"^latch: (\w+) trip (\S+) V$", re.MULTILINE)
DECIDE_LINE = re.compile(r"^latch: (\w+) (\S+) V (?:decides at (\S+) ns|(undecided))$", re.MULTILINE)
GROWTH_LINE = re.compile(r"^latch: (\w+) symmetric growth from (\S+) ns to (\S+) ns$", re.MULTILINE)
FAILURE_LINE = re.compile(r"^latch: (.*(?:the search|both outputs low|the wrong way|stays balanced))$", re.MULTILINE)


def number(text, what, where):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise InputError(f"{where}: {what} {text!r} is not a number")
    return value


def latch_failure(text, where):
    problem = FAILURE_LINE.search(text)
    if problem or "latch: failed" in text:
        raise InputError(f"{where}: {problem[1] if problem else 'the latch run failed'}")


def read_latch(text, where, ends=("cm_low", "cm_high"), offsets=(REFERENCE_V, *SLOPE_V)):
    """{end: {"trip_v": V, "decides_ns": {offset: ns, or None when undecided}}} from a latch run. A failed
    run, or a missing, repeated or garbled value, is an error."""
    latch_failure(text, where)
    found = {}
    for end in ends:
        trips = [value for name, value in TRIP_LINE_LATCH.findall(text) if name == end]
        if len(trips) != 1:
            raise InputError(f"{where}: {len(trips)} trip points at {end}, expected one")
        lines = [(offset, delay, undecided) for name, offset, delay, undecided in DECIDE_LINE.findall(text) if name == end]
        decides = {}
        for offset in offsets:
            matching = [(delay, undecided) for label, delay, undecided in lines if label == f"{offset:g}"]
            if len(matching) != 1:
                raise InputError(f"{where}: {len(matching)} decisions at {end} for {offset:g} V, expected one")
            delay, undecided = matching[0]
            if undecided:
                decides[offset] = None
                continue
            decides[offset] = number(delay, f"decision time at {end} for {offset:g} V", where)
            if not decides[offset] > 0:
                raise InputError(f"{where}: decision time {delay} ns at {end} for {offset:g} V is not after the edge")
        found[end] = {"trip_v": number(trips[0], f"trip point at {end}", where), "decides_ns": decides}
    return found


def regeneration(decides):
    """Time constant from the slope of decision time against ln(input) between the SLOPE_V inputs, and the
    time to decide DECIDE_V from the REFERENCE_V decision at that constant. None when one stays undecided."""
    larger, smaller = SLOPE_V
    times = [decides[larger], decides[smaller], decides[REFERENCE_V]]
    if None in times:
        return None, None
    tau = (decides[smaller] - decides[larger]) / math.log(larger / smaller)
    return tau, decides[REFERENCE_V] + tau * math.log(REFERENCE_V / DECIDE_V)


def read_growth(text, end, where):
    """Time constant (ns) of the latch-node difference between the two GROWTH_V levels at the symmetric point."""
    latch_failure(text, where)
    found = [(start, stop) for name, start, stop in GROWTH_LINE.findall(text) if name == end]
    if len(found) != 1:
        raise InputError(f"{where}: {len(found)} growth lines at {end}, expected one")
    start = number(found[0][0], "start of the growth", where)
    stop = number(found[0][1], "end of the growth", where)
    if not stop > start:
        raise InputError(f"{where}: the growth ends at {stop:g} ns, not after its start at {start:g} ns")
    small, large = GROWTH_V
    return (stop - start) / math.log(large / small)
