"""Predicted offset, shift, decision time and energy of a comparator sizing"""

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cadris import gmid
from cadris.comparator import TOPOLOGY
from cadris.files import InputError

ROOT = Path(__file__).resolve().parent.parent

# Devices whose mismatch moves the trip point; the second of each pair mirrors the first
MATCHED = ("Min1", "Mmid1", "Mlatn1", "Mlatp1", "Mpre1", "Minvn1", "Minvp1")
PROBE_MV = 10.0
SEARCH_MV = 24.0
HALVINGS = 14

# Expected largest |x| over n draws of a unit normal (the mean of the largest of n half-normal draws)
LARGEST_OVER = {40: 2.241, 100: 2.508}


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
