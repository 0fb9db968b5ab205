"""gm/ID tables and Pelgrom coefficients"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cadris.files import InputError, write_atomic

ROOT = Path(__file__).resolve().parents[2]
LIMITS = "signoff/sar_core.limits.toml"
KIT = "sky130"
DEVICES = ("nfet_01v8", "pfet_01v8")
COLUMNS = ("l_um", "vds_v", "vgs_v", "id_per_w", "gm_id", "gm_gds", "ft_hz", "cgg_per_w")

# Sweep of the tables
WIDTH_UM = 5.0
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
DRAIN_POINTS_V = (0.1, 0.3)
GATE_STEP_V = 0.025
SIGNIFICANT = 4

# Mismatch check
MISMATCH_CORNER = "tt"
MISMATCH_SIZES_UM = ((1.0, 0.5), (4.0, 1.0))
MISMATCH_SAMPLES = 400
MISMATCH_SEED = 1
MISMATCH_LIMIT = 0.15
# Drain current per square that puts VGS within about 30 mV of VT at both sizes
THRESHOLD_CURRENT_A = {"nfet_01v8": 0.5e-6, "pfet_01v8": 0.15e-6}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
OP_PARAMETERS = ("id", "gm", "gds", "cgg")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    """The specification's corners and its kit name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise InputError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None
    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise InputError(f"{path}: corner {index + 1} has no {key}")
        if not (isinstance(entry["vdd"], (int, float)) and 0 < entry["vdd"] < 5):
            raise InputError(f"{path}: corner {entry['name']} has vdd = {entry['vdd']!r}, not a supply in volts")
        corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise InputError(f"{path}: no [[corner]] entries")
    return corners, data.get("kit")


def device_name(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise InputError(f"device {name}: unknown ({', '.join(DEVICES)} only)")
    return short


def corner_named(corners, name, source=LIMITS):
    for corner in corners:
        if corner.name == name:
            return corner
    raise InputError(f"corner {name}: not in {source} ({', '.join(corner.name for corner in corners)})")


def kit_library(kit, pdk_root):
    """The combined model library, which loads several times faster than libs.tech/ngspice's."""
    if kit != KIT:
        raise InputError(f"kit {kit}: unknown (cadris gmid knows {KIT} only)")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise InputError(f"{library}: no such model library (PDK_ROOT = {pdk_root})")
    return library


# Sweep points

def drain_points(corner):
    return sorted({*DRAIN_POINTS_V, round(corner.vdd / 2, 6)})


def gate_points(corner):
    """VGS from 0 in 25 mV steps up to the last step at or below VDD."""
    count = int(math.floor(corner.vdd / GATE_STEP_V + 1e-9))
    return [round(index * GATE_STEP_V, 6) for index in range(count + 1)]


def inner(device, instance="xm1"):
    """ngspice's name for the BSIM4 device inside the kit's subcircuit."""
    return f"@m.{instance}.msky130_fd_pr__{device}"


# Decks

def table_deck(device, corner, library, lengths=LENGTHS_UM):
    gates = gate_points(corner)
    vectors = " ".join(f"{inner(device)}[{name}]" for name in OP_PARAMETERS)
    lines = [f"* gm/ID sweep of sky130_fd_pr__{device} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             f".param gate_length = {lengths[0]:g}"]
    if device.startswith("n"):
        lines += ["Vgate gate 0 0",
                  f"Vdrain drain 0 {drain_points(corner)[0]:g}",
                  f"XM1 drain gate 0 0 sky130_fd_pr__{device} W={WIDTH_UM:g} L={{gate_length}} nf=1"]
    else:
        # Source and bulk at VDD; the gate and drain sources give VSG and VSD directly
        lines += [f"Vsupply source 0 {corner.vdd:g}",
                  "Vgate source gate 0",
                  f"Vdrain source drain {drain_points(corner)[0]:g}",
                  f"XM1 drain gate source source sky130_fd_pr__{device} W={WIDTH_UM:g} L={{gate_length}} nf=1"]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set appendwrite",
              f"foreach lval {' '.join(f'{value:g}' for value in lengths)}",
              "  alterparam gate_length = $lval",
              "  reset",
              f"  save {vectors}",
              f"  foreach vds {' '.join(f'{value:g}' for value in drain_points(corner))}",
              "    alter vdrain dc = $vds",
              f"    dc vgate 0 {gates[-1]:g} {GATE_STEP_V:g}",
              "    echo \"block $lval $vds\" >> sweep.txt",
              f"    wrdata sweep.txt {vectors}",
              "  end",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def mismatch_deck(device, corner, library, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED, sizes=MISMATCH_SIZES_UM):
    """Diode-connected instances at a constant current near threshold, so that the spread of VGS is
    that of VT. Every instance draws its own mismatch when the deck is parsed."""
    lines = [f"* Threshold mismatch of sky130_fd_pr__{device}: {samples} diode-connected instances at each of {len(sizes)} sizes",
             f".lib {library} {corner.process}_mm",
             f".option seed={seed}",
             f".temp {corner.temp:g}"]
    nmos = device.startswith("n")
    if not nmos:
        lines.append(f"Vsupply supply 0 {corner.vdd:g}")
    for size, (width, length) in enumerate(sizes):
        current = THRESHOLD_CURRENT_A[device] * width / length
        for index in range(samples):
            node = f"d{size}_{index}"
            if nmos:
                lines.append(f"I{size}_{index} 0 {node} {current:g}")
                lines.append(f"XM{size}_{index} {node} {node} 0 0 sky130_fd_pr__{device} W={width:g} L={length:g} nf=1")
            else:
                lines.append(f"I{size}_{index} {node} 0 {current:g}")
                lines.append(f"XM{size}_{index} {node} {node} supply supply sky130_fd_pr__{device} W={width:g} L={length:g} nf=1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    thresholds = [f"{inner(device, f'xm{size}_{index}')}[vth]" for size in range(len(sizes)) for index in range(samples)]
    lines.append(f"save all {' '.join(thresholds)}")
    lines.append("op")
    for size in range(len(sizes)):
        lines.append(f"wrdata size{size}.txt {' '.join(mismatch_vectors(device, size, samples))}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_vectors(device, size, samples):
    return ([f"v(d{size}_{index})" for index in range(samples)]
            + [f"{inner(device, f'xm{size}_{index}')}[vth]" for index in range(samples)])


# Output of ngspice

def read_sweep(text, path, device, corner, lengths=LENGTHS_UM):
    """Rows of a table from the sweep file, every line accounted for."""
    vectors = [f"{inner(device)}[{name}]" for name in OP_PARAMETERS]
    gates = gate_points(corner)
    expected = [(length, drain) for length in lengths for drain in drain_points(corner)]
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "block" and len(words) == 3:
            try:
                blocks.append(((float(words[1]), float(words[2])), [], number))
            except ValueError:
                raise InputError(f"{path}: line {number} not understood: {line.strip()[:60]!r}") from None
            continue
        if blocks and not blocks[-1][1] and words[1:] == vectors and "[" not in words[0]:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if not blocks or len(values) != len(vectors) + 1 or not all(map(math.isfinite, values)):
            raise InputError(f"{path}: line {number} not understood: {line.strip()[:60]!r}")
        blocks[-1][1].append(values)

    # Check the blocks and points against the deck
    found = [key for key, _, _ in blocks]
    if len(found) != len(expected) or not np.allclose(found, expected, rtol=0, atol=1e-9):
        raise InputError(f"{path}: {len(found)} sweep blocks, not the deck's {len(expected)} (L, VDS) pairs in order")
    rows = []
    for (length, drain), values, number in blocks:
        values = np.asarray(values)
        if values.shape[0] != len(gates) or not np.allclose(values[:, 0], gates, atol=1e-9):
            raise InputError(f"{path}: block at line {number} (L {length:g} um, VDS {drain:g} V) has "
                             f"{values.shape[0]} VGS points, not the deck's {len(gates)}")
        current, gm, gds, cgg = (np.abs(values[:, 1 + index]) for index in range(len(OP_PARAMETERS)))
        if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise InputError(f"{path}: block at line {number} (L {length:g} um, VDS {drain:g} V) has a zero id, gds or cgg")
        for index, gate in enumerate(gates):
            rows.append((length, drain, gate, current[index] / WIDTH_UM, gm[index] / current[index],
                         gm[index] / gds[index], gm[index] / (2 * math.pi * cgg[index]), cgg[index] / WIDTH_UM))
    return rows


def read_mismatch(text, path, device, size, samples, vdd):
    """VGS magnitudes and VT of every instance of one size from its wrdata file."""
    names = mismatch_vectors(device, size, samples)
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise InputError(f"{path}: {len(lines)} lines, not a header and one operating point")
    header, values = lines[0].split(), lines[1].split()

    # Drop the plot's scale, which wrdata writes first
    if header[1:] != names:
        raise InputError(f"{path}: line 1 not understood: {lines[0].strip()[:60]!r}")
    try:
        numbers = np.array([float(word) for word in values[1:]])
    except ValueError:
        raise InputError(f"{path}: line 2 not understood: {lines[1].strip()[:60]!r}") from None
    if numbers.size != len(names) or not np.all(np.isfinite(numbers)):
        raise InputError(f"{path}: line 2 is not {len(names)} finite values")
    drains, thresholds = numbers[:samples], numbers[samples:]
    gates = drains if device.startswith("n") else vdd - drains
    return gates, np.abs(thresholds)


# Mismatch parameters of the kit

def spice_statements(text):
    """Statements with their continuations joined; comment lines are dropped, as ngspice does."""
    statements = []
    for line in text.splitlines():
        line = line.split(";")[0]
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=;]+)")


def assignments(statement):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(statement)}


class Expressions(Mapping):
    """SPICE parameter expressions evaluated on demand. Names that the kit sets per corner are 0,
    and AGAUSS(...) returns the sample, so a term's spread is its change per unit sample."""

    def __init__(self, expressions, sample=0.0):
        self.expressions = expressions
        self.sample = sample
        self.busy = set()

    def __getitem__(self, name):
        if name == "sqrt":
            return math.sqrt
        if name == "_sample":
            return self.sample
        if name not in self.expressions:
            return 0.0
        if name in self.busy:
            raise InputError(f"parameter {name} refers to itself")
        self.busy.add(name)
        try:
            return self.value(self.expressions[name])
        finally:
            self.busy.discard(name)

    def __iter__(self):
        return iter(self.expressions)

    def __len__(self):
        return len(self.expressions)

    def value(self, expression):
        text = re.sub(r"agauss\([^()]*\)", "_sample", str(expression).strip().strip("{}").lower())
        if not re.fullmatch(r"[\w.+\-*/() ]+", text) or re.search(r"\.\s*_", text):
            raise InputError(f"expression {expression!r}: not one that cadris gmid can evaluate")
        try:
            return float(eval(text, {"__builtins__": {}}, self))
        except (SyntaxError, TypeError, ZeroDivisionError, NameError) as error:
            raise InputError(f"expression {expression!r}: can't evaluate it ({error})") from None


@dataclass
class KitMismatch:
    device: str
    constant: float            # V um, a single device
    expressions: dict          # the kit's text of the constant, delvto and what delvto draws on
    delvto: str
    parameters: dict           # the subcircuit's own, with the global ones
    commented: dict            # instance parameters that the kit leaves commented out
    tox_ratio: float           # sw_mm_tox_lv / sw_tox_lv_nom, um

    def sigma(self, width, length):
        """Spread of one device's delvto (V) at W and L in um."""
        def delvto(sample):
            names = Expressions(self.parameters | {"l": length, "w": width, "mult": 1.0}, sample)
            return names.value(self.delvto)
        low, middle, high = delvto(-1.0), delvto(0.0), delvto(1.0)
        if not math.isclose(high - middle, middle - low, rel_tol=1e-9, abs_tol=1e-15):
            raise InputError(f"sky130_fd_pr__{self.device}: delvto is not linear in its AGAUSS term")
        return (high - low) / 2

    def factor(self, width, length):
        """The kit's size factor on the matching constant at W and L."""
        return self.sigma(width, length) * math.sqrt(width * length) / self.constant


def kit_mismatch(device, pdk_root):
    """Read the matching constant and the subcircuit's delvto expression from the combined models."""
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    texts = {}
    for name in ("models_global.spice", "models_fet.spice"):
        try:
            texts[name] = (folder / name).read_text(encoding="utf-8", errors="replace")
        except FileNotFoundError:
            raise InputError(f"{folder / name}: no such model file") from None

    # Global parameters, the matching constants among them
    globals_ = {}
    for statement in spice_statements(texts["models_global.spice"]):
        if statement.lower().startswith((".param", "+")):
            globals_ |= assignments(statement.split(None, 1)[1] if " " in statement else "")
    constant_name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    if constant_name not in globals_:
        raise InputError(f"{folder / 'models_global.spice'}: no {constant_name}")
    for name in ("sw_mm_tox_lv", "sw_tox_lv_nom"):
        if name not in globals_:
            raise InputError(f"{folder / 'models_global.spice'}: no {name}")

    # The subcircuit, up to its first model card
    text = texts["models_fet.spice"]
    start = re.search(rf"(?im)^\.subckt\s+sky130_fd_pr__{device}\s", text)
    if not start:
        raise InputError(f"{folder / 'models_fet.spice'}: no subcircuit sky130_fd_pr__{device}")
    end = re.search(r"(?im)^\.model\b", text[start.end():])
    block = text[start.start():start.end() + (end.start() if end else len(text))]
    parameters, instance = {}, {}
    for statement in spice_statements(block):
        lowered = statement.lower()
        if lowered.startswith(".param"):
            parameters |= assignments(statement[len(".param"):])
        elif lowered.startswith(f"msky130_fd_pr__{device}"):
            instance = assignments(statement)
    commented = {}
    for line in block.splitlines():
        match = re.match(r"^\*\s*\+\s*(\w+)\s*=\s*(.*)$", line)
        if match:
            commented[match.group(1).lower()] = match.group(2).strip()
    if "delvto" not in instance:
        raise InputError(f"{folder / 'models_fet.spice'}: sky130_fd_pr__{device} sets no delvto")

    names = globals_ | parameters | {"mc_mm_switch": "1", "mismatch_factor": "1"}
    evaluate = Expressions(names)
    constant = evaluate[constant_name]
    tox_ratio = evaluate["sw_mm_tox_lv"] / evaluate["sw_tox_lv_nom"]

    # Other instance parameters that draw a sample would add a term besides VT
    def draws(expression, seen=()):
        if "agauss" in expression.lower():
            return True
        return any(draws(parameters[name], (*seen, name)) for name in re.findall(r"\w+", expression.lower())
                   if name in parameters and name not in seen)

    for name, expression in instance.items():
        if name != "delvto" and draws(expression):
            raise InputError(f"sky130_fd_pr__{device}: {name} draws a mismatch sample, which cadris gmid does not model")
    expressions = {constant_name: globals_[constant_name], "delvto": instance["delvto"]}
    for name in re.findall(r"\w+", instance["delvto"].lower()):
        if name in parameters and draws(parameters[name]):
            expressions[name] = parameters[name]
    return KitMismatch(device, constant, expressions, instance["delvto"], names, commented, tox_ratio)


def pelgrom_record(kit, results):
    """pelgrom.json: the coefficients, their source expressions and the check's figures."""
    record = {"source": "cadris gmid", "kit": KIT,
              "definition": ("a_vt_mv_um is Pelgrom's pair coefficient, sigma(VT1 - VT2) = A_VT / sqrt(W L), which is "
                             "the kit's matching constant times sqrt(2) by its own note; one device has sigma(VT) = "
                             "constant x size factor / sqrt(W L). l and w are in um in the kit's expressions, because "
                             "models_global.spice sets .option scale=1.0u."),
              "devices": {}}
    for device, mismatch in kit.items():
        deltox = mismatch.commented.get("deltox")
        if deltox:
            beta = (f"not modelled: the subcircuit's deltox line ({deltox}) is commented out, as is mulu0, so the "
                    f"kit draws no beta mismatch; enabled, sw_mm_tox_lv would give {math.sqrt(2) * mismatch.tox_ratio * 100:.3f} % um for a pair")
        else:
            beta = "not modelled: the subcircuit has no oxide or mobility mismatch term"
        record["devices"][device] = {
            "constant_mv_um": round(mismatch.constant * 1e3, 4),
            "a_vt_mv_um": round(math.sqrt(2) * mismatch.constant * 1e3, 4),
            "size_factor_large": round(mismatch.factor(1e4, 1e4), 4),
            "expressions": mismatch.expressions,
            "a_beta_pct_um": None,
            "a_beta_note": beta,
            "check": [{key: round(value, 4) if isinstance(value, float) else value for key, value in row.items()}
                      for row in results.get(device, [])],
        }
    return record


# Comparison with the mismatch run

def deviation(measured, derived):
    return measured / derived - 1


def within(measured, derived, limit=MISMATCH_LIMIT):
    return abs(deviation(measured, derived)) <= limit


def worst(rows):
    """The row furthest from the kit's figure, the first of equal ones."""
    return max(rows, key=lambda row: abs(deviation(row["measured_mv_um"], row["derived_mv_um"])))


def failure(rows, limit=MISMATCH_LIMIT):
    """The size furthest from the kit's figure when it is past the limit, as one line, else None."""
    furthest = worst(rows)
    if within(furthest["measured_mv_um"], furthest["derived_mv_um"], limit):
        return None
    return (f"{furthest['device']} at W {furthest['w_um']:g} um x L {furthest['l_um']:g} um: "
            f"{furthest['measured_mv_um']:.3f} mV um is {deviation(furthest['measured_mv_um'], furthest['derived_mv_um']):+.1%} "
            f"from the kit's {furthest['derived_mv_um']:.3f} mV um, past {limit:.0%}")


def check_rows(device, mismatch, gates, thresholds, sizes=MISMATCH_SIZES_UM):
    rows = []
    for (width, length), gate, threshold in zip(sizes, gates, thresholds):
        area = math.sqrt(width * length)
        sigma = float(np.std(gate, ddof=1))
        rows.append({"device": device, "w_um": width, "l_um": length, "samples": int(gate.size),
                     "current_ua": THRESHOLD_CURRENT_A[device] * width / length * 1e6,
                     "overdrive_mv": float(np.mean(gate - threshold)) * 1e3,
                     "sigma_mv": sigma * 1e3,
                     "measured_mv_um": sigma * area * 1e3,
                     "derived_mv_um": mismatch.sigma(width, length) * area * 1e3,
                     "size_factor": mismatch.factor(width, length)})
    return rows


# Tables

def table_text(device, corner, rows, lengths=LENGTHS_UM):
    digits = SIGNIFICANT
    drains = " ".join(f"{value:g}" for value in drain_points(corner))
    magnitudes = ", magnitudes with source and bulk at VDD" if device.startswith("p") else ", source and bulk at 0 V"
    lines = [f"# gm/ID table of sky130_fd_pr__{device} at corner {corner.name} "
             f"(process {corner.process}, VDD {corner.vdd:g} V, {corner.temp:g} C), written by cadris gmid",
             f"# W {WIDTH_UM:g} um, nf 1, no drain or source diffusion{magnitudes}",
             f"# L {' '.join(f'{value:g}' for value in lengths)} um; VDS {drains} V; "
             f"VGS 0 to {gate_points(corner)[-1]:g} V in {GATE_STEP_V * 1e3:g} mV steps",
             "# units: um, V, V, A/um, 1/V, 1, Hz, F/um; ft_hz = gm / (2 pi cgg)",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{value:g}" for value in row[:3]) + "," + ",".join(number(value, digits) for value in row[3:]))
    return "\n".join(lines) + "\n"


def number(value, digits):
    """Shortest form of value to the given significant digits, exponent without padding."""
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


@dataclass
class Table:
    name: str
    columns: dict

    def __getitem__(self, key):
        return self.columns[key]


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such gm/ID table") from None
    except (UnicodeDecodeError, OSError) as error:
        raise InputError(f"{path}: can't read it ({error})") from None
    header, rows = None, []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            for column in COLUMNS:
                if column not in header:
                    raise InputError(f"{path}: line {line_number}: no column {column}")
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise InputError(f"{path}: line {line_number} is not {len(header)} numbers: {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no rows")
    data = np.asarray(rows)
    return Table(path.stem, {column: data[:, header.index(column)] for column in COLUMNS})


def load_table(device, corner, folder="data/gmid", limits=None):
    """The table of one device at one corner of the specification, as numpy columns."""
    device = device_name(device)
    corners, _ = read_corners(limits or ROOT / LIMITS)
    corner_named(corners, corner, limits or LIMITS)
    return read_table(Path(folder) / f"{device}_{corner}.csv")


def bracket(grid, value, name, unit, table):
    """Neighbouring grid points of value and their weights; a point on the grid stands alone."""
    if not (math.isfinite(value) and grid[0] - 1e-9 <= value <= grid[-1] + 1e-9):
        raise InputError(f"{table.name}: {name} = {value:g} {unit} is outside the table ({grid[0]:g} to {grid[-1]:g} {unit})")
    match = np.flatnonzero(np.isclose(grid, value, rtol=0, atol=1e-9))
    if match.size:
        return [(grid[match[0]], 1.0)]
    upper = int(np.searchsorted(grid, value))
    fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return [(grid[upper - 1], 1 - fraction), (grid[upper], fraction)]


def along_curve(table, length, drain, key, name, value):
    """key where name equals value on one (L, VDS) curve, taking the crossing at the highest VGS."""
    rows = np.isclose(table["l_um"], length, atol=1e-9) & np.isclose(table["vds_v"], drain, atol=1e-9)
    if not rows.any():
        raise InputError(f"{table.name}: no curve at L = {length:g} um, VDS = {drain:g} V")
    order = np.argsort(table["vgs_v"][rows])
    x, y = table[name][rows][order], table[key][rows][order]
    for index in range(x.size - 2, -1, -1):
        low, high = x[index], x[index + 1]
        if min(low, high) <= value <= max(low, high):
            if high == low:
                return float(y[index + 1])
            fraction = (value - low) / (high - low)
            return float(y[index] + fraction * (y[index + 1] - y[index]))
    if x.size == 1 and x[0] == value:
        return float(y[0])
    raise InputError(f"{table.name}: {name} = {value:g} is outside the table at L = {length:g} um, VDS = {drain:g} V "
                     f"({x.min():.4g} to {x.max():.4g})")


def lookup(table, l_um, vds_v, key, at):
    """key (a column) where column at[0] equals at[1], for L in um and VDS in V. Each neighbouring
    (L, VDS) curve is read along VGS, then the results are interpolated linearly in L and VDS.
    Where the column is not monotonic in VGS (gm_id rises, then falls), the crossing at the highest
    VGS is taken. Points outside the table are refused."""
    name, value = at
    for column in (key, name):
        if column not in table.columns:
            raise InputError(f"{table.name}: no column {column}")
    if not math.isfinite(value):
        raise InputError(f"{table.name}: {name} = {value} is not a number")
    lengths = np.unique(table["l_um"])
    drains = np.unique(table["vds_v"])
    result = 0.0
    for length, length_weight in bracket(lengths, l_um, "L", "um", table):
        for drain, drain_weight in bracket(drains, vds_v, "VDS", "V", table):
            result += length_weight * drain_weight * along_curve(table, length, drain, key, name, value)
    return result


# Command

@dataclass
class Job:
    name: str
    folder: Path
    deck: str
    outputs: tuple


def run_job(ngspice, job):
    job.folder.mkdir(parents=True, exist_ok=True)
    for name in job.outputs:
        (job.folder / name).unlink(missing_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    (job.folder / "run.sp").write_text(job.deck)
    with open(job.folder / "run.log", "w") as log:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=job.folder, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def read_output(job, name):
    path = job.folder / name
    try:
        return path.read_text(encoding="utf-8", errors="replace"), path
    except FileNotFoundError:
        raise InputError(f"ngspice wrote no {path} for {job.name}; see {job.folder / 'run.log'}") from None


def pick(chosen, known, what):
    if not chosen:
        return list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise InputError(f"{what} {unknown[0]}: unknown ({', '.join(known)})")
    return [name for name in known if name in chosen]


def gmid_command(args):
    corners, limits_kit = read_corners(args.limits)
    kit = args.kit or limits_kit or KIT
    devices = [device_name(name) for name in args.device] if args.device else list(DEVICES)
    devices = [name for name in DEVICES if name in devices]
    chosen = pick(args.corner, [corner.name for corner in corners], "corner")
    chosen = [corner_named(corners, name, args.limits) for name in chosen]
    pdk_root = os.environ.get("PDK_ROOT")
    library = kit_library(kit, pdk_root)
    typical = corner_named(corners, MISMATCH_CORNER, args.limits)
    ngspice = shutil.which(args.ngspice)
    if not ngspice:
        raise InputError(f"ngspice: {args.ngspice} not found")
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs = {args.jobs} must be at least 1")
    workers = args.jobs or len(os.sched_getaffinity(0))
    kit_figures = {device: kit_mismatch(device, pdk_root) for device in devices}

    # Run every table and one mismatch deck per device
    work = Path(args.work)
    jobs = [Job(f"{device} at {corner.name}", work / f"{device}_{corner.name}", table_deck(device, corner, library), ("sweep.txt",))
            for device in devices for corner in chosen]
    jobs += [Job(f"{device} mismatch", work / f"mismatch_{device}", mismatch_deck(device, typical, library),
                 tuple(f"size{size}.txt" for size in range(len(MISMATCH_SIZES_UM))))
             for device in devices]
    print(f"cadris gmid: {len(jobs)} ngspice runs ({len(jobs) - len(devices)} tables, {len(devices)} mismatch), {workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        codes = list(pool.map(lambda job: run_job(ngspice, job), jobs))
    for job, code in zip(jobs, codes):
        if code != 0:
            raise InputError(f"ngspice failed on {job.name} (exit {code}); see {job.folder / 'run.log'}")

    # Read every output before anything is written
    tables = {}
    for job, (device, corner) in zip(jobs, [(device, corner) for device in devices for corner in chosen]):
        text, path = read_output(job, "sweep.txt")
        rows = read_sweep(text, path, device, corner)
        tables[f"{device}_{corner.name}.csv"] = table_text(device, corner, rows)
        print(f"  {device} at {corner.name}: {len(rows)} points")
    results = {}
    for job, device in zip(jobs[-len(devices):], devices):
        gates, thresholds = [], []
        for size in range(len(MISMATCH_SIZES_UM)):
            text, path = read_output(job, f"size{size}.txt")
            gate, threshold = read_mismatch(text, path, device, size, MISMATCH_SAMPLES, typical.vdd)
            gates.append(gate)
            thresholds.append(threshold)
        results[device] = check_rows(device, kit_figures[device], gates, thresholds)
    record = pelgrom_record(kit_figures, results)

    # Print the run's figures beside the kit's
    print(f"threshold mismatch at {typical.name}, {MISMATCH_SAMPLES} diode-connected instances a size, "
          f".option seed={MISMATCH_SEED}; sigma(VGS) x sqrt(W L) of one device:")
    print(f"  {'device':10s} {'W x L (um)':>10s} {'I (uA)':>7s} {'VGS-VT (mV)':>11s} {'sigma (mV)':>10s} "
          f"{'run (mV um)':>11s} {'kit (mV um)':>11s} {'size factor':>11s} {'difference':>10s}")
    rows = [row for device in devices for row in results[device]]
    for row in rows:
        size = f"{row['w_um']:g} x {row['l_um']:g}"
        print(f"  {row['device']:10s} {size:>10s} {row['current_ua']:7.2f} {row['overdrive_mv']:+11.1f} {row['sigma_mv']:10.2f} "
              f"{row['measured_mv_um']:11.3f} {row['derived_mv_um']:11.3f} {row['size_factor']:11.3f} "
              f"{deviation(row['measured_mv_um'], row['derived_mv_um']):+10.1%}")
    for device, entry in record["devices"].items():
        print(f"  {device}: A_VT {entry['a_vt_mv_um']:.3f} mV um for a pair (kit constant {entry['constant_mv_um']:g} mV um "
              f"times sqrt(2)), size factor {entry['size_factor_large']:g} for large devices; A_beta not modelled")

    problem = failure(rows)
    if problem:
        print(f"cadris gmid: {problem}; nothing written", file=sys.stderr)
        return 1

    out = Path(args.out)
    for name, text in tables.items():
        write_atomic(out / name, text)
    write_atomic(out / "pelgrom.json", json.dumps(record, indent=2) + "\n")
    print(f"cadris gmid: wrote {len(tables)} tables and pelgrom.json in {out}")
    return 0
