"""Capacitances of the extracted array"""

import hashlib
import json
import math
import os
import re
import shutil
from pathlib import Path

from cadris.array import cdac
from cadris.comparator import gmid
from cadris.study import weights as weightset
from cadris.files import InputError, read_text, write_atomic

FREQUENCY_HZ = 1e6
LIMIT = 0.02
TOPS = ("TOPP", "TOPN")
CORNER = "tt"
RESULT = re.compile(r"^caps (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


# Netlist

def read_subckt(path):
    """Name and ports of the netlist's subcircuit."""
    path = Path(path)
    text = read_text(path, "netlist", errors="replace")
    # Join continuation lines
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise InputError(f"{path}: {len(heads)} .subckt lines, expected one")
    if not any(line.split()[:1] and line.split()[0].lower() == ".ends" for line in lines):
        raise InputError(f"{path}: no .ends line")
    head = heads[0]
    ports = [field for field in head[2:] if "=" not in field]
    if not ports:
        raise InputError(f"{path}: .subckt {head[1] if len(head) > 1 else ''} has no ports")
    return head[1], ports


def source_name(port):
    return f"v_{port.lower()}"


def deck(netlist, name, ports, library, frequency=FREQUENCY_HZ, header=None):
    """Every port on a 0 V source; each pass drives one of them with AC 1 V and prints the currents into the tops.
    A header (models, temperature, seed) takes the place of the library's typical section."""
    sources = [source_name(port) for port in ports]
    models = f".include {Path(header).resolve()}" if header else f".lib {library} {CORNER}"
    lines = [f"* Capacitances of {name}, one port driven at a time",
             models,
             f".include {Path(netlist).resolve()}",
             f"xarray {' '.join(ports)} {name}"]
    lines += [f"{source} {port} 0 dc 0 ac 0" for source, port in zip(sources, ports)]
    lines += [".control",
              f"foreach source {' '.join(sources)}",
              "  reset",
              "  alter $source acmag = 1",
              f"  ac lin 1 {frequency:g} {frequency:g}"]
    lines += [f"  let {top.lower()} = mag(i({source_name(top)}))" for top in TOPS]
    lines += [f'  echo "caps $source {" ".join(f"$&{top.lower()}" for top in TOPS)}"',
              "  destroy all",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def parse(text, ports, where, frequency=FREQUENCY_HZ):
    """{driven port: {top: fF}} from the log's caps lines."""
    by_source = {source_name(port): port for port in ports}
    found = {}
    for source, *currents in RESULT.findall(text):
        port = by_source.get(source)
        if port is None:
            raise InputError(f"{where}: caps line for {source}, which is not a port's source")
        if port in found:
            raise InputError(f"{where}: two caps lines for {port}")
        try:
            values = [float(current) for current in currents]
        except ValueError:
            raise InputError(f"{where}: currents of {port} are not numbers ({' '.join(currents)})") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise InputError(f"{where}: currents of {port} are not finite magnitudes ({' '.join(currents)})")
        found[port] = {top: value / (2 * math.pi * frequency) * 1e15 for top, value in zip(TOPS, values)}
    missing = [port for port in ports if port not in found]
    if missing:
        raise InputError(f"{where}: no caps line for {missing[0]}")
    return found


def measure(netlist, work, library, frequency=FREQUENCY_HZ, header=None):
    """Run the deck in its own folder and return (subcircuit, ports, {driven port: {top: fF}})."""
    name, ports = read_subckt(netlist)
    missing = [top for top in TOPS + ("VSS",) if top not in ports]
    if missing:
        raise InputError(f"{netlist}: no port {missing[0]}")
    job = gmid.Job("caps", Path(work), deck(netlist, name, ports, library, frequency, header), ())
    status = gmid.run_job(shutil.which("ngspice") or "ngspice", job)
    log = job.folder / "run.log"
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?mi)^\s*error\b", text):
        raise InputError(f"{job.folder / 'run.sp'}: ngspice failed; see {log}")
    return name, ports, parse(text, ports, log, frequency)


# PDK formula

def _section(text, name):
    match = re.search(rf"(?ms)^\.lib\s+{name}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise InputError(f"no .lib {name} section")
    return match[1]


def mim_parameters(library, corner=CORNER):
    """ca (F/um2) and dw (um) of cap_mim_m3_1 at the corner, read from the library's parameter file."""
    library = Path(library)
    try:
        section = _section(library.read_text(errors="replace"), corner)
    except InputError as error:
        raise InputError(f"{library}: {error}") from None
    return cards_mim_parameters(section, library.parent, f"{library}: .lib {corner}")


def cards_mim_parameters(text, folder, where):
    """ca (F/um2) and dw (um) of cap_mim_m3_1 from model cards that set corner_factor and include a
    capacitor parameter file, such as a library section or a sign-off run's header."""
    factor = re.search(r"(?m)^\.param\s+corner_factor\s*=\s*(\S+)\s*$", text)
    include = re.search(r"(?m)^\.include\s+[\"']?(\S*parameters_cap[^\s\"']*\.spice)[\"']?\s*$", text)
    if not factor or not include:
        raise InputError(f"{where} names no corner_factor or capacitor parameter file")
    path = Path(folder) / include[1]
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path}: no such parameter file") from None
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}}", text)
        if not match:
            raise InputError(f"{path}: no .param {name} = {{A+corner_factor*B}}")
        values.append(float(match[1]) + float(factor[1]) * float(match[2]))
    return values[0], values[1] * 1e6, path


def formula_fF(w_um, l_um, ca, dw_um):
    return ca * (w_um + dw_um) * (l_um + dw_um) * 1e15


# Figures

def figures(data, matrix, unit_fF):
    """Rows of every bottom-plate port and of both top plates, all in fF."""
    rows = []
    for side in cdac.SIDES:
        own, opposite = f"TOP{side}", f"TOP{'N' if side == 'P' else 'P'}"
        for role, units in cdac.entities(data, side):
            found = matrix[role.bottom]
            rows.append({"port": role.bottom, "side": side, "label": role.label, "units": units,
                         "own_fF": found[own], "opposite_fF": found[opposite],
                         "weight_fF": found[own] - found[opposite], "formula_fF": units * unit_fF})
    # Split each top plate's total, the substrate taking what no port accounts for
    tops = {}
    for top in TOPS:
        side = top[-1]
        other = TOPS[1 - TOPS.index(top)]
        own_bottom = sum(row["own_fF"] for row in rows if row["side"] == side)
        opposite_bottom = sum(row["opposite_fF"] for row in rows if row["side"] != side)
        total = matrix[top][top]
        ports = sum(found[top] for port, found in matrix.items() if port != top)
        tops[top] = {"total_fF": total, "own_bottom_fF": own_bottom, "vss_fF": matrix["VSS"][top],
                     "other_top_fF": matrix[other][top], "opposite_bottom_fF": opposite_bottom,
                     "substrate_fF": total - ports, "parasitic_fF": total - own_bottom}
    return rows, tops


def compare(rows, limit=LIMIT):
    """Each row's own-side capacitance against its formula figure; returns (worst row, passed)."""
    worst = None
    for row in rows:
        row["difference"] = row["own_fF"] / row["formula_fF"] - 1
        if worst is None or abs(row["difference"]) > abs(worst["difference"]):
            worst = row
    return worst, all(abs(row["difference"]) <= limit for row in rows)


def table(rows, tops, data, unit_fF):
    lines = ["  side  entity            port   units   own (fF)  opposite (fF)  own - opposite (fF)  formula (fF)  difference"]
    for row in rows:
        lines.append(f"  {row['side']:4s}  {row['label']:16s}  {row['port']:5s}  {row['units']:5d}  {row['own_fF']:9.3f}  "
                     f"{row['opposite_fF']:13.4f}  {row['weight_fF']:19.3f}  {row['formula_fF']:12.3f}  {row['difference']:+9.2%}")
    lines.append("  top plate  total (fF)  own bottom plates  opposite bottom plates  other top  VSS      substrate  parasitic (fF)")
    for top, found in tops.items():
        lines.append(f"  {top:9s}  {found['total_fF']:10.2f}  {found['own_bottom_fF']:17.2f}  {found['opposite_bottom_fF']:22.3f}  "
                     f"{found['other_top_fF']:9.3f}  {found['vss_fF']:7.2f}  {found['substrate_fF']:9.2f}  {found['parasitic_fF']:14.2f}")
    total = int(data["total_units"])
    for top, found in tops.items():
        hand = total * unit_fF + found["parasitic_fF"]
        lines.append(f"  hand check of {top}: {total} units x {unit_fF:.4f} fF + {found['parasitic_fF']:.2f} fF parasitic = "
                     f"{hand:.2f} fF, simulated {found['total_fF']:.2f} fF ({found['total_fF'] / hand - 1:+.2%})")
    return lines


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def caps_command(args):
    data, (w_um, l_um) = cdac.read_weights(args.weights)
    library = gmid.kit_library(gmid.KIT, os.environ.get("PDK_ROOT"))
    ca, dw_um, parameters = mim_parameters(library)
    unit_fF = formula_fF(w_um, l_um, ca, dw_um)

    # Hold the netlist's ports to those of the weights file
    expected = cdac.ports(data)
    _, ports = read_subckt(args.netlist)
    for port in expected:
        if port not in ports:
            raise InputError(f"{args.netlist}: no port {port}, which {args.weights} needs")
    for port in ports:
        if port not in expected:
            raise InputError(f"{args.netlist}: port {port} is not one of {args.weights}'s")

    # Drive each port in turn
    print(f"cadris caps: {args.netlist}, one port at a time at AC 1 V and {FREQUENCY_HZ / 1e6:g} MHz, {len(ports)} runs")
    name, ports, matrix = measure(args.netlist, args.work, library)
    rows, tops = figures(data, matrix, unit_fF)
    worst, passed = compare(rows)

    # Print the table and the formula's unit
    print(f"cadris caps: {name} of {args.weights}, capacitance of each port to the two top plates")
    print("\n".join(table(rows, tops, data, unit_fF)))
    reference = weightset.unit_capacitance(w_um, l_um)[0] * 1e15
    print(f"  unit by the PDK's formula: {ca * 1e15:g} fF/um2 x ({w_um:g} + {dw_um:g}) um x ({l_um:g} + {dw_um:g}) um = "
          f"{unit_fF:.4f} fF ({parameters}, .lib {CORNER})")
    print(f"  cadris.study.weights.unit_capacitance gives {reference:.4f} fF ({reference / unit_fF - 1:+.3%}), "
          f"the weights file {data['unit']['capacitance_fF']:g} fF")

    # Write the figures before the verdict, because cadris swing reads the top plates whatever the formula says
    record = {
        "source": f"cadris caps cdac --netlist {args.netlist} --weights {args.weights}",
        "netlist": str(args.netlist),
        "netlist_title": Path(args.netlist).read_text(errors="replace").split("\n", 1)[0].lstrip("* ").strip(),
        "netlist_sha256": digest(args.netlist),
        "weights": str(args.weights),
        "frequency_Hz": FREQUENCY_HZ,
        "unit_fF": round(unit_fF, 6),
        "ports": {row["port"]: {key: (round(value, 6) if isinstance(value, float) else value)
                                for key, value in row.items() if key != "port"} for row in rows},
        "tops": {top: {key: round(value, 6) for key, value in found.items()} for top, found in tops.items()},
        "check": {"limit": LIMIT, "worst": worst["port"], "difference": round(worst["difference"], 6), "passed": passed},
    }
    write_atomic(args.output, json.dumps(record, indent=2) + "\n")
    print(f"cadris caps: wrote {args.output}")

    # Hold every port to the formula
    verdict = "within" if passed else "outside"
    print(f"cadris caps: largest difference from the formula {worst['difference']:+.2%} ({worst['side']} {worst['label']}, "
          f"{worst['port']}), {verdict} +-{LIMIT:.0%}")
    return 0 if passed else 1

