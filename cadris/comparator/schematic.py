"""Double-tail comparator: topology, sizes and schematic"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from cadris.files import InputError, read_json, write_atomic

PORTS = ["INP", "INN", "CLK", "CLKB", "OUTP", "OUTN", "VDD", "VSS"]
PORT_KIND = {"INP": "ipin", "INN": "ipin", "CLK": "ipin", "CLKB": "ipin", "OUTP": "opin", "OUTN": "opin", "VDD": "iopin", "VSS": "iopin"}

# Instance: model, drain, gate, source, bulk, and its place on the sheet (column, row).
TOPOLOGY = {
    "Mpre1":  ("pfet_01v8", "fp",    "CLK",  "VDD",   "VDD", (0, 0)),
    "Mpre2":  ("pfet_01v8", "fn",    "CLK",  "VDD",   "VDD", (1, 0)),
    "Min1":   ("nfet_01v8", "fp",    "INP",  "tail",  "VSS", (0, 1)),
    "Min2":   ("nfet_01v8", "fn",    "INN",  "tail",  "VSS", (1, 1)),
    "Mtail":  ("nfet_01v8", "tail",  "CLK",  "VSS",   "VSS", (0, 2)),
    "Mltail": ("pfet_01v8", "ltail", "CLKB", "VDD",   "VDD", (2, 0)),
    "Mlatp1": ("pfet_01v8", "latn",  "latp", "ltail", "VDD", (2, 1)),
    "Mlatp2": ("pfet_01v8", "latp",  "latn", "ltail", "VDD", (3, 1)),
    "Mlatn1": ("nfet_01v8", "latn",  "latp", "VSS",   "VSS", (2, 2)),
    "Mlatn2": ("nfet_01v8", "latp",  "latn", "VSS",   "VSS", (3, 2)),
    "Mmid1":  ("nfet_01v8", "latn",  "fp",   "VSS",   "VSS", (2, 3)),
    "Mmid2":  ("nfet_01v8", "latp",  "fn",   "VSS",   "VSS", (3, 3)),
    "Minvp1": ("pfet_01v8", "OUTN",  "latn", "VDD",   "VDD", (4, 1)),
    "Minvn1": ("nfet_01v8", "OUTN",  "latn", "VSS",   "VSS", (4, 2)),
    "Minvp2": ("pfet_01v8", "OUTP",  "latp", "VDD",   "VDD", (5, 1)),
    "Minvn2": ("nfet_01v8", "OUTP",  "latp", "VSS",   "VSS", (5, 2)),
}

# Smallest drawn finger width and length of the kit's 1.8 V devices
MIN_FINGER_W = {"nfet_01v8": 0.42, "pfet_01v8": 0.42}
MIN_L = 0.15


def load_sizes(path):
    """Read and check a sizes file. Returns {instance: (w, l, nf)}."""
    data = read_json(path, "sizes file")
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise InputError(f"{path}: key 'devices' is missing or not a table")
    if data.get("unit") != "um":
        raise InputError(f"{path}: key 'unit' must be \"um\", not {data.get('unit')!r}")
    unknown = sorted(set(devices) - set(TOPOLOGY))
    if unknown:
        raise InputError(f"{path}: devices.{unknown[0]} is not an instance of the comparator")
    sizes = {}
    for name, (model, *_rest) in TOPOLOGY.items():
        entry = devices.get(name)
        if entry is None:
            raise InputError(f"{path}: devices.{name} is missing")
        if not isinstance(entry, dict):
            raise InputError(f"{path}: devices.{name} is not a table of w, l and nf")
        for key in ("w", "l", "nf"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{path}: devices.{name}.{key} = {value!r} is not a number")
        w, l, nf = float(entry["w"]), float(entry["l"]), entry["nf"]
        if not isinstance(nf, int) or nf < 1:
            raise InputError(f"{path}: devices.{name}.nf = {nf!r} is not a whole number of fingers")
        if l < MIN_L:
            raise InputError(f"{path}: devices.{name}.l = {l:g} um is below the kit's {MIN_L} um")
        if w / nf < MIN_FINGER_W[model]:
            raise InputError(f"{path}: devices.{name}: finger width {w / nf:g} um is below the kit's {MIN_FINGER_W[model]} um")
        sizes[name] = (w, l, nf)
    return sizes


def _number(value):
    return f"{value:g}"


def schematic(sizes, source="cells/comparator.sizes.json"):
    """The xschem schematic: each device with a net label on every pin, and the ports as pins."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{Double-tail comparator. Written by cadris schematic from {source}.}} -40 -220 0 0 0.4 0.4 {{}}")
    for row, port in enumerate(PORTS):
        lines.append(f"C {{{PORT_KIND[port]}.sym}} -200 {row * 40 - 120} 0 0 {{name=p{row + 1} lab={port}}}")
    for name, (model, drain, gate, source_net, bulk, (column, row)) in TOPOLOGY.items():
        w, l, nf = sizes[name]
        x, y = 120 + column * 240, -60 + row * 160
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}")
        lines.append(f"W={_number(w)}")
        lines.append(f"L={_number(l)}")
        lines.append(f"nf={nf}")
        lines.append("mult=1")
        lines.append("ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.29')\"")
        lines.append("pd=\"expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')\"")
        lines.append("as=\"expr('int((@nf + 2)/2) * @W / @nf * 0.29')\"")
        lines.append("ps=\"expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')\"")
        lines.append("nrd=\"expr('0.29 / @W ')\" nrs=\"expr('0.29 / @W ')\"")
        lines.append("sa=0 sb=0 sd=0")
        lines.append(f"model={model}")
        lines.append("spiceprefix=X")
        lines.append("}")
        top, bottom = (drain, source_net) if model.startswith("n") else (source_net, drain)
        lines.append(f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l_{name}_t lab={top}}}")
        lines.append(f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l_{name}_b lab={bottom}}}")
        lines.append(f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l_{name}_g lab={gate}}}")
        lines.append(f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l_{name}_x lab={bulk}}}")
    return "\n".join(lines) + "\n"


def _xschem_netlist(sch, out):
    """Netlist a schematic with xschem and the kit's rc file, as a subcircuit."""
    if shutil.which("xschem") is None:
        raise InputError("xschem: not found on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")
    if not rcfile.exists():
        raise InputError(f"{rcfile}: the kit's xschem rc file is missing (is PDK_ROOT set?)")
    # xschem exits without a netlist when HOME has no .xschem folder.
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", folder, "-N", "netlist.spice", str(sch)]
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise InputError(f"{sch}: xschem did not finish within 120 s") from None
        netlist = Path(folder, "netlist.spice")
        if done.returncode != 0 or not netlist.exists():
            raise InputError(f"{sch}: xschem wrote no netlist ({(done.stderr or done.stdout).strip()[-200:]})")
        text = netlist.read_text()
    # Drop the absolute paths that xschem writes, so the netlist is the same in every checkout.
    text = re.sub(r"(?m)^\*\* sch_path: .*\n", "", text)
    return "* Double-tail comparator, netlisted by xschem from comparator.sch (written by cadris schematic)\n" + text


def build(sizes_path, out):
    sizes = load_sizes(sizes_path)
    out = Path(out)
    sch = out / "comparator.sch"
    text = schematic(sizes, sizes_path)
    with tempfile.TemporaryDirectory() as folder:
        draft = Path(folder, "comparator.sch")
        draft.write_text(text)
        netlist = _xschem_netlist(draft, out / "comparator.spice")
    if ".subckt comparator " not in netlist:
        raise InputError(f"{sch}: xschem's netlist has no .subckt comparator")
    write_atomic(sch, text)
    write_atomic(out / "comparator.spice", netlist)
    print(f"cadris schematic: wrote {sch} and {out / 'comparator.spice'} ({len(sizes)} devices)")
