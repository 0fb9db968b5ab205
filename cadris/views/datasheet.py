"""Datasheet of sar_core"""

import csv
import dataclasses
import io
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.core import netlist as core_netlist
from cadris.files import InputError, read_json, read_text
from cadris.study import convert, linearity as linearity_bench, settle

TEMPLATES = Path(__file__).resolve().parent / "templates"
DEFAULTS = {
    "values": "build/signoff/sar_core/spec/values.csv",
    "report": "build/signoff/sar_core/report.json",
    "config": "signoff/sar_core.toml",
    "weights": "build/w10.json",
    "swing": "build/w10.swing.json",
    "schematic": "cells/sar_core.spice",
    "gds": "build/gds/sar_core.gds",
    "out": "docs/datasheet.md",
}
COLUMNS = ("row", "where", "value", "unit")
PLOTS = ("offset", "linearity", "spectrum", "window", "floorplan")
NOT_MEASURED = "not measured"

# Clock of the architecture: two periods of sampling, then one period a decision
PERIOD_NS = settle.PERIOD_NS
SAMPLING_PERIODS = 2

# Figures of the per-corner tables, as (label, figure, unit)
COMPARATOR_FIGURES = (("decision time", "tdec.tdec_ns", "ns"), ("input noise, rms", "noise.vn_mv", "mV"),
                      ("energy a cycle", "energy.e_fj", "fJ"))
ARRAY_FIGURES = (("largest DNL", "linearity.dnl_lsb", "LSB"), ("largest INL", "linearity.inl_lsb", "LSB"),
                 ("SNDR", "linearity.sndr_db", "dB"), ("settling margin", "dacsettle.settle_margin_lsb", "LSB"),
                 ("kickback", "kickback.kick_mv", "mV"))

WHERE = re.compile(r"(?P<corner>[\w-]+)(?: sample (?P<sample>\d+)|, (?P<statistic>\w+) of (?P<count>\d+) samples)?")


# Numbers

def number(value, digits=4):
    """A figure with four significant digits, whole numbers from 10000 up."""
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def signed(value):
    text = number(value)
    return text if text.startswith("-") or text == "0" else f"+{text}"


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    locked: bool = False
    about: str = ""
    records: list = field(default_factory=list)
    worst: object = None
    margin: float = None
    status: str = NOT_MEASURED
    reason: str = ""
    pending: str = ""

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}{unit}"
        return f"at least {number(self.minimum)}{unit}"

    def margin_of(self, value):
        """Distance inside the limit, negative outside."""
        margins = []
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if self.minimum is not None:
            margins.append(value - self.minimum)
        return min(margins)

    def meets(self, value):
        return ((self.maximum is None or value <= self.maximum)
                and (self.minimum is None or value >= self.minimum))


@dataclass
class Record:
    row: str
    where: str
    corner: str
    sample: int
    value: float
    line: int


@dataclass
class Config:
    path: Path
    corners: list
    rows: dict
    benches: set


def load_toml(path):
    text = read_text(path, "configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None


def limit_value(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def read_config(path):
    """Corners and rows of the sign-off configuration and the locked file that it includes."""
    path = Path(path)
    data = load_toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise InputError(f"{path}: include = {includes!r} is not a file name or a list of them")

    # Read the locked part first, as signoff does
    sources = [(Path(name), load_toml(name), True) for name in includes] + [(path, data, False)]
    corners, rows, benches = [], {}, set()
    for source, content, locked in sources:
        benches |= {bench.get("name") for bench in content.get("bench", []) if isinstance(bench, dict)}
        for corner in content.get("corner", []):
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise InputError(f"{source}: a [[corner]] without a name")
            corners.append(corner)
        for entry in content.get("spec", []):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str):
                raise InputError(f"{source}: a [[spec]] without a name")
            where = f"{source}: spec {name}"
            if name in rows:
                raise InputError(f"{where} is given twice")
            if not isinstance(entry.get("figure"), str):
                raise InputError(f"{where} has no figure")
            row = Row(name, entry["figure"], str(entry.get("unit", "")), limit_value(entry, "min", where),
                      limit_value(entry, "max", where), bool(entry.get("stretch", False)), locked,
                      str(entry.get("about", "")))
            if row.minimum is None and row.maximum is None:
                raise InputError(f"{where} has neither min nor max")
            rows[name] = row
    if not corners:
        raise InputError(f"{path}: no [[corner]]")
    return Config(path, corners, rows, benches)


# Sign-off run

def read_values(path, config):
    """{row: [Record]} of a run's values file, in file order."""
    path = Path(path)
    text = read_text(path, "values file")
    reader = csv.reader(io.StringIO(text, newline=""))
    header = next(reader, [])
    for column in COLUMNS:
        if column not in header:
            raise InputError(f"{path}: no column {column} in the header")
    corners = {corner["name"] for corner in config.corners}

    found, seen = {}, set()
    for line, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
        entry = dict(zip(header, fields))
        name, where = entry["row"], entry["where"]
        row = config.rows.get(name)
        if row is None:
            raise InputError(f"{path}:{line}: row {name!r} is not a row of {config.path} or the file it includes")
        label = f"{path}:{line}: row {name} at {where!r}"
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{label}: value {entry['value']!r} is not a number")
        # A layout figure, such as an area, is judged once and says where in words
        match = WHERE.fullmatch(where)
        layout = row.figure.split(".")[0] not in config.benches
        if not match and not layout:
            raise InputError(f"{label}: not a corner, a sample or a statistic")
        if match and match["corner"] not in corners and not layout:
            raise InputError(f"{label}: no corner {match['corner']} in {config.path}")
        if entry["unit"] != row.unit:
            raise InputError(f"{label}: unit {entry['unit']!r} where the row's is {row.unit!r}")
        if (name, where) in seen:
            raise InputError(f"{label}: given twice")
        seen.add((name, where))
        corner = match["corner"] if match and match["corner"] in corners else ""
        sample = int(match["sample"]) if match and match["sample"] else None
        found.setdefault(name, []).append(Record(name, where, corner, sample, value, line))
    return found


def read_report(path):
    path = Path(path)
    data = read_json(path, "report")
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a JSON object")
    for key, kind in (("verdict", str), ("checks", dict)):
        if not isinstance(data.get(key), kind):
            raise InputError(f"{path}: no {key}")
    spec = data["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise InputError(f"{path}: no spec check with items; render the datasheet from a run that judged the specification")
    for index, item in enumerate(spec["items"]):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise InputError(f"{path}: checks.spec.items[{index}] has no name and status")
    figures = data.get("figures", {})
    if not isinstance(figures, dict):
        raise InputError(f"{path}: figures is not a table")
    return data


def run_commit(report, report_path, given=None):
    """The run's commit and where it came from: the one given on the command line, the report's own, or
    the checkout's at render time."""
    if given is not None:
        if not re.fullmatch(r"[0-9a-f]{7,40}", given):
            raise InputError(f"--commit {given!r} is not a commit's hexadecimal name")
        return given[:7], "given with --commit"
    commit = report.get("commit")
    if isinstance(commit, str) and commit.strip():
        return commit.strip()[:7], f"from {report_path}"
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise InputError(f"{report_path} holds no commit, and git can't run ({error.strerror})") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise InputError(f"{report_path} holds no commit, and git rev-parse --short HEAD failed: "
                         f"{(done.stderr.strip().splitlines() or ['no output'])[-1]}")
    return done.stdout.strip(), f"the checkout at render time, because {report_path} holds no commit"


def judge(config, values, report, values_path, report_path):
    """Worst figure, margin and result of every row. A binding row that the values file lacks must be
    one that the report failed for a reason of its own; it is then printed as not measured."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    figures = report.get("figures", {})
    for row in config.rows.values():
        item = items.get(row.name, {})
        row.pending = str(item.get("pending", ""))
        row.records = values.get(row.name, [])
        if row.records:
            row.worst = min(row.records, key=lambda record: row.margin_of(record.value))
        elif isinstance(figures.get(row.figure), (int, float)) and not isinstance(figures[row.figure], bool):
            # A layout figure such as an area is in the report alone
            row.worst = Record(row.name, "layout", "", None, float(figures[row.figure]), 0)
        elif row.stretch:
            row.reason = "the run holds no value"
            continue
        elif item and item["status"] != "pass":
            row.reason = str(item.get("text", "")) or "the run holds no value"
            continue
        else:
            raise InputError(f"{values_path}: no row {row.name}, and {report_path} gives no reason for it")
        row.margin = row.margin_of(row.worst.value)
        row.status = "met" if row.meets(row.worst.value) else "unmet"
    return config.rows


# Block

def read_ports(path, data, weights_path):
    """Ports of .subckt sar_core in order, checked against the order the weights file gives."""
    text = read_text(path, "schematic")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [line.split() for line in lines if line.split()[:2] == [".subckt", "sar_core"]]
    if len(heads) != 1:
        raise InputError(f"{path}: {len(heads)} .subckt sar_core lines, expected one")
    ports = [name for name in heads[0][2:] if "=" not in name]
    expected = core_netlist.ports(data)
    for index in range(max(len(ports), len(expected))):
        found = ports[index] if index < len(ports) else "missing"
        wanted = expected[index] if index < len(expected) else "no port"
        if found != wanted:
            raise InputError(f"{path}: port {index + 1} of sar_core is {found}, where {weights_path} gives {wanted}")
    return ports


def port_rows(ports, data):
    """Rows of the ports table: one a group of bottom plates or controls, one a named port."""
    split = data["split_msbs"]
    groups = data["groups"]
    named = {
        "VCM": ("input", "common-mode level of the top plates while SAMPLE is high, VDD/2"),
        "VREF": ("input", "the drivers' high level and the supply of the enable inverters; tie it to VDD"),
        "SAMPLE": ("input", "high while the input is sampled; the top plates are held at VCM and every driver is off"),
        "CLK": ("input", "a rising edge starts a decision, low resets the comparator"),
        "CLKB": ("input", "complement of CLK, switches the latch tail"),
        "OUTP": ("output", "comparator output, high in reset, low when TOPP is below TOPN after the decision"),
        "OUTN": ("output", "comparator output, high in reset, low when TOPP is above TOPN after the decision"),
        "VDD": ("supply", "supply of the comparator, the top-plate switches' bootstrap and the sample inverter"),
        "VSS": ("supply", "ground, substrate, shields and dummies"),
    }
    monotonic = [str(group) for group in groups[split:]]
    rows, order = {}, []
    for port in ports:
        match = re.fullmatch(r"([BD])([PN])([AB]?)(\d+|T)", port)
        if port in named:
            key, direction, function = port, *named[port]
        elif match and match[4] == "T":
            key = (match[1], "termination")
            direction, function = (("inout", f"bottom plates of the termination, {units(data['termination'])} a side, which never switches")
                                   if match[1] == "B" else
                                   ("input", "controls of the termination's drivers; hold them high (VSS)"))
        elif match and int(match[4]) <= split:
            number_ = int(match[4])
            key = (match[1], number_)
            direction, function = (("inout", f"bottom plates of split group {number_}, halves A and B of each side, "
                                             f"{units(groups[number_ - 1] // 2)} a half")
                                   if match[1] == "B" else
                                   ("input", f"controls of split group {number_}'s drivers, half A starts low and half B high"))
        elif match:
            key = (match[1], "monotonic")
            direction, function = (("inout", f"bottom plates of the monotonic groups {split + 1} to {len(groups)} "
                                             f"({', '.join(monotonic[:-1])} and {monotonic[-1]} units a side)")
                                   if match[1] == "B" else
                                   ("input", f"controls of the monotonic groups' drivers, low until the group switches"))
        else:
            raise InputError(f"sar_core port {port} has no known function")
        if key not in rows:
            rows[key] = {"ports": [], "direction": direction, "function": function}
            order.append(key)
        rows[key]["ports"].append(port)
    return [rows[key] for key in order]


def timing(data, rows):
    """Events of one conversion from the rising edge of SAMPLE."""
    decisions = data["decisions"]
    start = SAMPLING_PERIODS * PERIOD_NS
    first = start + PERIOD_NS / 2
    tdec = rows.get("decision_time")
    within = f" within {number(tdec.maximum)} ns" if tdec and tdec.maximum is not None else ""
    conversion = (SAMPLING_PERIODS + decisions) * PERIOD_NS
    return {
        "period": number(PERIOD_NS), "decisions": decisions, "conversion": number(conversion),
        "rate": f"{1e3 / conversion:.2f}", "rate_mhz": 1e3 / conversion, "within": within,
        "events": [
            (f"0 to {number(start)}", "high", f"rises at {number(PERIOD_NS / 2)} and {number(PERIOD_NS * 1.5)}",
             "top plates at VCM, drivers off, the input is tracked on the bottom plates"),
            (number(start), "falls", "falls", "the switches open, then the drivers take their start levels"),
            (f"{number(first)} + {number(PERIOD_NS)} (k - 1), k = 1 to {decisions}", "low", "rises",
             f"decision k; the comparator decides{within}"),
            (f"about {number(first + PERIOD_NS - settle.AVAILABLE_NS)} + {number(PERIOD_NS)} (k - 1), k = 1 to {decisions - 1}",
             "low", "high", f"the logic steps group k's drivers, which leaves about {number(settle.AVAILABLE_NS)} ns "
                            "before decision k + 1"),
            (number(conversion), "rises", "falls", "the next conversion starts"),
        ],
    }


# Figures

def offset_samples(spec_folder):
    """{sample: vos_mv} of the tt offset runs, or {} where the run left no logs."""
    samples = {}
    for log in sorted(Path(spec_folder, "offset").glob("tt_sample_*/run.log")):
        found = re.findall(r"(?m)^vos_mv\s*=\s*(\S+)", read_text(log, "log", errors="replace"))
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{log}: no single vos_mv = number")
        samples[int(re.search(r"_sample_(\d+)", log.parent.name)[1])] = value
    return samples


def check_sigma(samples, rows, values_path):
    """The logs' sigma must be the one the values file holds, or the histogram shows another run."""
    row = rows.get("offset_sigma")
    if not samples or row is None or row.worst is None:
        return
    values = np.array(list(samples.values()))
    sigma = float(np.std(values, ddof=1)) if values.size > 1 else math.nan
    if not math.isclose(sigma, row.worst.value, rel_tol=1e-6):
        raise InputError(f"{values_path}: offset_sigma = {row.worst.value} mV, and the {values.size} offset logs beside "
                         f"it give {sigma:.7g} mV")


def tt_array(spec_folder, data, weights_path):
    """The run's tt array from its linearity bench's caps.json, or None where the run left none."""
    path = Path(spec_folder, "linearity", "tt", linearity_bench.CAPS_FILE)
    if not path.is_file():
        return None, path
    record = read_json(path, "capacitance file")
    matrix = record.get("caps_fF") if isinstance(record, dict) else None
    vref = record.get("vref") if isinstance(record, dict) else None
    if not isinstance(matrix, dict):
        raise InputError(f"{path}: no caps_fF")
    if isinstance(vref, bool) or not isinstance(vref, (int, float)) or not 0 < vref < 10:
        raise InputError(f"{path}: vref = {vref!r} is not a supply voltage")
    return linearity_bench.array_from_caps(data, matrix, str(path), float(vref)), path


def check_figure(rows, name, corner, recomputed, digits, source):
    """A recomputed figure must equal the run's to the digits the values file holds."""
    row = rows.get(name)
    for record in (row.records if row else []):
        if record.where == corner and abs(record.value - recomputed) > 0.6 * 10 ** -digits:
            raise InputError(f"{source}: {name} at {corner} is {record.value} in the run and {recomputed:.{digits + 2}f} "
                             "recomputed from its capacitances")


def spectrum(array):
    """Codes of the SNDR bench's sine through the loop, and its one-sided power spectrum against full scale."""
    points, cycles = linearity_bench.SNDR_POINTS, linearity_bench.SNDR_CYCLES
    amplitude = convert.window(array.data, array.vref) * 10 ** (-linearity_bench.SNDR_BACKOFF_DB / 20)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    noisy = dataclasses.replace(array, noise=linearity_bench.NOISE_V, seed=linearity_bench.NOISE_SEED)
    codes = convert.codes(noisy, vin).astype(float)

    # Sum both halves as the bench does, then scale to a full-scale sine
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    full = (2 ** array.data["bits"] / 2 * points / 2) ** 2 * 2
    spurs = np.delete(power[1:], cycles - 1)
    return {"power_dbfs": 10 * np.log10(np.maximum(power, 1e-30) / full), "cycles": cycles, "points": points,
            "sndr": float(10 * np.log10(signal / rest)), "sfdr": float(10 * np.log10(signal / spurs.max())),
            "signal_dbfs": float(10 * np.log10(signal / full))}


def read_swing(path):
    data = read_json(path, "swing file")
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a JSON object")
    for key in ("cm_low", "cm_high", "excursion"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise InputError(f"{path}: {key} = {value!r} is not a fraction of VDD")
    levels = (data.get("worst") or {}).get("levels") if isinstance(data.get("worst"), dict) else None
    if not isinstance(levels, list) or not levels or not all(isinstance(level, (int, float)) for level in levels):
        raise InputError(f"{path}: worst.levels is not a list of fractions of VDD")
    return data


def read_floorplan(path):
    """Outline of sar_core and of every cell it places, from its GDS."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise InputError(f"{path}: can't read it as GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if "sar_core" not in cells:
        raise InputError(f"{path}: no cell sar_core")
    top = cells["sar_core"]
    box = top.bounding_box()
    if box is None:
        raise InputError(f"{path}: sar_core is empty")
    placed = []
    for reference in top.references:
        name = reference.cell.name if hasattr(reference.cell, "name") else str(reference.cell)
        found = reference.bounding_box()
        if found is not None:
            placed.append((name, found))
    (left, bottom), (right, top_) = box
    return {"box": (left, bottom, right, top_), "placed": placed, "width": right - left, "height": top_ - bottom}


# Drawing

def kind_of(cell):
    for prefix, kind in (("cdac", "capacitor array"), ("comparator", "comparator"), ("sar_driver", "bottom-plate drivers"),
                         ("sar_switch", "top-plate switches"), ("sar_bootstrap", "top-plate switches' bootstrap"),
                         ("sar_inverter", "sample and enable inverters")):
        if cell.startswith(prefix):
            return kind
    return "other cells"


def draw(name, folder, stem, caption, plot, temporary):
    """Draw one figure with the run named in its corner, under a temporary name."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure = plot(plt)
    figure.text(0.005, 0.005, caption, fontsize=7, color="#555555", ha="left", va="bottom")
    part = Path(folder) / f".{stem}_{name}.png.part"
    temporary.append(part)
    figure.savefig(part, format="png", dpi=90, metadata={"Description": caption})
    plt.close(figure)
    return part


def plot_offset(offsets, shifts, limit):
    def plot(plt):
        panels = [panel for panel in (("offsets", offsets), ("shifts", shifts)) if panel[1]]
        figure, axes = plt.subplots(1, len(panels), figsize=(4.6 * len(panels), 3.6), squeeze=False)
        for axis, (kind, values) in zip(axes[0], panels):
            if kind == "offsets":
                mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
                axis.hist(values, bins=12, color="#4477aa", edgecolor="white")
                axis.axvline(mean, color="black", linewidth=1)
                axis.set_xlabel("offset at the lower end of the window (mV)")
                axis.set_title(f"{len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
            else:
                axis.hist(values, bins=12, color="#ee6677", edgecolor="white")
                if limit is not None:
                    axis.axvline(limit, color="black", linestyle="--", linewidth=1)
                axis.set_xlabel("|shift| across the common-mode window (mV)")
                axis.set_title(f"largest {max(values):.3g} mV" + (f", limit {number(limit)} mV" if limit is not None else ""),
                               fontsize=9)
            axis.set_ylabel("samples")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        return figure
    return plot


def plot_linearity(found):
    def plot(plt):
        codes = np.arange(1, found.dnl.size + 1)
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 5.2), sharex=True)
        upper.plot(codes, found.dnl, color="#4477aa", linewidth=0.7)
        upper.set_ylabel("DNL (LSB)")
        lower.plot(codes, found.inl, color="#ee6677", linewidth=0.7)
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code")
        for axis, values in ((upper, found.dnl), (lower, found.inl)):
            index = int(np.argmax(np.abs(values)))
            axis.axhline(0, color="black", linewidth=0.5)
            axis.set_title(f"largest {values[index]:+.4f} LSB at code {index + 1}", fontsize=9)
            axis.set_xlim(0, found.dnl.size + 1)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        return figure
    return plot


def plot_spectrum(found, rate_mhz):
    def plot(plt):
        power = found["power_dbfs"]
        frequency = np.arange(power.size) * rate_mhz / found["points"]
        figure, axis = plt.subplots(figsize=(9, 3.8))
        axis.plot(frequency[1:], power[1:], color="#4477aa", linewidth=0.6)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("power (dBFS)")
        axis.set_xlim(0, rate_mhz / 2)
        axis.set_ylim(max(-160, float(power[1:].min()) - 5), 5)
        axis.set_title(f"{found['points']} points, input at {found['cycles'] * rate_mhz / found['points']:.3f} MHz, "
                       f"SNDR {found['sndr']:.2f} dB, SFDR {found['sfdr']:.1f} dB", fontsize=9)
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        return figure
    return plot


def plot_window(swing):
    def plot(plt):
        levels = swing["worst"]["levels"]
        decisions = np.arange(1, len(levels) + 1)
        figure, axis = plt.subplots(figsize=(7, 3.6))
        axis.step(decisions, levels, where="mid", color="#4477aa", marker="o", markersize=3)
        for level, name in ((swing["cm_high"], "cm_high"), (swing["cm_low"], "cm_low")):
            axis.hlines(level, 0.5, len(levels) + 0.5, color="black", linestyle="--", linewidth=0.8)
            axis.text(len(levels) + 0.6, level, f"{name} {level:.4f}", va="center", fontsize=8)
        axis.set_xlabel("decision")
        axis.set_ylabel("top-plate common mode (of VDD)")
        axis.set_xticks(decisions)
        axis.set_xlim(0.5, len(levels) + 2.6)
        axis.set_title(f"worst path (code {swing['worst'].get('code', '?')}), excursion {swing['excursion']:.4f} of VDD",
                       fontsize=9)
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        return figure
    return plot


def plot_floorplan(floorplan):
    def plot(plt):
        from matplotlib.patches import Patch, Rectangle

        colours = {"capacitor array": "#aec7e8", "comparator": "#ff9896", "bottom-plate drivers": "#98df8a",
                   "top-plate switches": "#ffbb78", "top-plate switches' bootstrap": "#f7b6d2",
                   "sample and enable inverters": "#c5b0d5", "other cells": "#d0d0d0"}
        left, bottom, right, top = floorplan["box"]
        figure, axis = plt.subplots(figsize=(8.4, 6.4))
        used = []
        for cell, ((x1, y1), (x2, y2)) in floorplan["placed"]:
            kind = kind_of(cell)
            used += [kind] if kind not in used else []
            axis.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=colours[kind], edgecolor="#404040", linewidth=0.4))
        axis.add_patch(Rectangle((left, bottom), right - left, top - bottom, fill=False, edgecolor="black", linewidth=1.2))
        axis.set_xlim(left - 4, right + 4)
        axis.set_ylim(bottom - 4, top + 4)
        axis.set_aspect("equal")
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
        axis.set_title(f"sar_core, {floorplan['width']:.2f} um x {floorplan['height']:.2f} um", fontsize=9)
        axis.legend(handles=[Patch(facecolor=colours[kind], edgecolor="#404040", label=kind) for kind in used],
                    loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        return figure
    return plot


# Rendering

def per_corner(config, table):
    """Rows of a per-corner table: each figure's value at every corner from its nominal row."""
    corners = [corner["name"] for corner in config.corners]
    lines = []
    for label, figure, unit in table:
        rows = [row for row in config.rows.values() if row.figure == figure]
        cells = []
        for corner in corners:
            found = [(row, record) for row in rows for record in row.records if record.where == corner]
            if not found:
                cells.append(NOT_MEASURED)
                continue
            row, record = min(found, key=lambda pair: pair[0].margin_of(pair[1].value))
            cells.append(number(record.value) + ("" if row.meets(record.value) else " (unmet)"))
        limit = next((row.limit for row in rows), "")
        lines.append({"label": f"{label} ({unit})", "limit": limit, "cells": cells})
    return corners, lines


def summary(rows):
    """One paragraph on the binding rows: those missed and those the run does not hold."""
    binding = [row for row in rows.values() if not row.stretch]
    unmet = [f"{row.name} at {row.worst.where}" for row in binding if row.status == "unmet"]
    unmeasured = [row.name for row in binding if row.status == NOT_MEASURED]
    if unmet:
        text = f"The run misses {len(unmet)} binding {'row' if len(unmet) == 1 else 'rows'}: {', '.join(unmet)}."
    else:
        text = "The run meets every binding row that it measured."
    if unmeasured:
        text += (f" {len(unmeasured)} binding {'row is' if len(unmeasured) == 1 else 'rows are'} not measured: "
                 f"{', '.join(unmeasured)}.")
    return text


def check_lines(report):
    """Each check of the report with its status and the names of the items that did not pass."""
    lines = []
    for name, check in report["checks"].items():
        check = check if isinstance(check, dict) else {}
        items = [item for item in check.get("items", []) if isinstance(item, dict)]
        failed = [str(item.get("name", "?")) + (" (open)" if item.get("pending") else "")
                  for item in items if item.get("status") not in ("pass", None)]
        lines.append({"name": name, "status": check.get("status", "?"), "count": len(items),
                      "failed": ", ".join(failed) or "none"})
    return lines


def command_line(args):
    parts = ["cadris datasheet"]
    for key, default in DEFAULTS.items():
        value = getattr(args, key)
        if str(value) != default:
            parts.append(f"--{key} {value}")
    return " ".join(parts)


def datasheet_command(args):
    import jinja2

    out = Path(args.out)
    stem = out.stem
    config = read_config(args.config)
    values = read_values(args.values, config)
    report = read_report(args.report)
    rows = judge(config, values, report, args.values, args.report)
    commit, commit_from = run_commit(report, args.report, args.commit)
    data, _ = cdac.read_weights(args.weights)
    swing = read_swing(args.swing)
    ports = read_ports(args.schematic, data, args.weights)
    floorplan = read_floorplan(args.gds)
    spec_folder = Path(args.values).parent
    run = f"signoff run {args.config}"
    print(f"cadris datasheet: {len(rows)} rows from {args.values}, verdict {report['verdict']}, commit {commit} ({commit_from})")

    # Work out the figures that the run holds
    block = timing(data, rows)
    rule = settle.driver_rule(data)
    paper = settle.requirement(data)
    offsets = offset_samples(spec_folder)
    check_sigma(offsets, rows, args.values)
    shift_row = rows.get("cm_shift")
    shifts = [record.value for record in (shift_row.records if shift_row else []) if record.corner == "tt" and record.sample]
    array, caps_path = tt_array(spec_folder, data, args.weights)
    found = spectrum_found = None
    if array is not None:
        found = convert.linearity(array)
        check_figure(rows, "dnl", "tt", found.dnl_max, 5, caps_path)
        check_figure(rows, "inl", "tt", found.inl_max, 5, caps_path)
        spectrum_found = spectrum(array)
        check_figure(rows, "sndr", "tt", spectrum_found["sndr"], 3, caps_path)
        print(f"cadris datasheet: {caps_path}: largest |DNL| {found.dnl_max:.5f} LSB, |INL| {found.inl_max:.5f} LSB, "
              f"SNDR {spectrum_found['sndr']:.3f} dB, as the run's")

    # Draw every figure under a temporary name
    out.parent.mkdir(parents=True, exist_ok=True)
    named = f"{run}, commit {commit}"
    study = f"{swing.get('source', 'cadris swing ' + str(args.weights))}, commit {commit}"
    limit = shift_row.maximum if shift_row else None
    plots = []
    if offsets or shifts:
        plots.append(("offset", f"{named}: spec/offset/tt_sample_*/run.log and {args.values}",
                      plot_offset(list(offsets.values()), shifts, limit)))
    if found is not None:
        plots.append(("linearity", f"{named}: the product's loop on {caps_path}", plot_linearity(found)))
        plots.append(("spectrum", f"{named}: the product's loop on {caps_path}, seed {linearity_bench.NOISE_SEED}",
                      plot_spectrum(spectrum_found, block["rate_mhz"])))
    plots.append(("window", f"{study}: {args.swing}", plot_window(swing)))
    plots.append(("floorplan", f"make layout, commit {commit}: {args.gds}", plot_floorplan(floorplan)))
    parts, temporary = {}, []
    try:
        for name, caption, plot in plots:
            parts[name] = draw(name, out.parent, stem, caption, plot, temporary)
        print(f"cadris datasheet: drew {', '.join(parts)}; not measured: "
              f"{', '.join(name for name in PLOTS if name not in parts) or 'none'}")

        # Fill the template
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        environment.filters["number"] = number
        environment.filters["signed"] = signed
        comparator_corners, comparator_table = per_corner(config, COMPARATOR_FIGURES)
        _, array_table = per_corner(config, ARRAY_FIGURES)
        groups = [("Locked rows", [row for row in rows.values() if row.locked and not row.stretch]),
                  ("Stretch rows", [row for row in rows.values() if row.stretch]),
                  ("Project rows", [row for row in rows.values() if not row.locked and not row.stretch])]
        text = environment.get_template("datasheet.md.j2").render(
            command=command_line(args), run=run, commit=commit, commit_from=commit_from, args=args, report=report,
            data=data, window=convert.window(data), ports=ports, port_rows=port_rows(ports, data), block=block,
            rule=rule, paper=paper, swing=swing, floorplan=floorplan, groups=groups,
            summary=summary(rows),
            corners=comparator_corners, comparator=comparator_table, array=array_table,
            offsets=offsets, shifts=shifts, shift_row=shift_row, linearity=found, caps_path=caps_path,
            spectrum=spectrum_found, plots={name: f"{stem}_{name}.png" for name in parts},
            area=report.get("figures", {}).get("sar_core.area_um2"), checks=check_lines(report),
            not_run=report.get("not_run", []), not_measured=NOT_MEASURED)
        part = out.with_name(f".{out.name}.part")
        temporary.append(part)
        part.write_text(text)
    except BaseException:
        for path in temporary:
            path.unlink(missing_ok=True)
        raise

    # Put every output in place, and take away plots that this run no longer holds
    for name, path in parts.items():
        os.replace(path, out.parent / f"{stem}_{name}.png")
    for name in PLOTS:
        if name not in parts:
            (out.parent / f"{stem}_{name}.png").unlink(missing_ok=True)
    os.replace(part, out)
    print(f"cadris datasheet: wrote {out} and {len(parts)} plots")
    return 0

