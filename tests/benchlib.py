"""ngspice runs for the tests"""

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cadris.array import cdac

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


@dataclass
class Run:
    returncode: int
    output: str
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    def figure(self, name):
        """The printed value of name, or None when ngspice failed or never printed it."""
        if self.returncode != 0 or self.errors:
            return None
        return self.values.get(name)


def read_values(text):
    """Every `name = number` line, the last one winning; lines with more on them are not values."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_deck(deck, timeout=60):
    """Run a deck with ngspice -b in its own folder, so its relative includes resolve there."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    return Run(done.returncode, output, read_values(done.stdout), errors)


# Stub sar_core of tests/cases, on which the benches of the extracted block run in the tests: an array of
# 10 fF units with 370 fF of parasitic and 2 fF of comparator kick on each top plate, at 1.8 V
STUB = Path(__file__).resolve().parent / "cases" / "stub_sar_core.spice"
STUB_VREF = 1.8
STUB_UNIT_F = 10e-15
STUB_PARASITIC_F = 370e-15
STUB_KICK_F = 2e-15
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def stub_plate_f(data):
    """Capacitance of one top plate of the stub."""
    return data["total_units"] * STUB_UNIT_F + STUB_PARASITIC_F + STUB_KICK_F


def stub_lsb_v(data):
    """One LSB on the stub's top plates."""
    return STUB_VREF * data["total_units"] * STUB_UNIT_F / stub_plate_f(data) / data["total_lsb"]


def stub_params(parameters=None):
    """The stub's text with some of its .param lines set to other values."""
    text = STUB.read_text()
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert count == 1, f"{STUB}: no single .param {name}"
    return text


def stub_header(folder, vdd="1.8"):
    """The run's header without models, because the stub holds no devices."""
    path = folder / "header.spice"
    path.write_text("* No models\n.option seed=1\n.temp 27\n" + (f".param vdd={vdd}\n" if vdd else ""))
    return path


def run_bench(module, options, record, root):
    """Run a bench command of cadris.core with its options from the repository root; returns the run,
    its printed figures and the path of its record."""
    done = subprocess.run([sys.executable, "-m", f"cadris.core.{module}", *map(str, options)], cwd=root,
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    print(done.stdout + done.stderr)
    print(f"{module}: exit {done.returncode}, figures {figures}")
    return done, figures, record


def assert_refused(done, figures, record, *words):
    """A refused run: status 2, no figure, no record and one line on stderr holding every word."""
    assert done.returncode == 2
    assert not figures, f"figures {figures} from a refused run"
    assert not record.exists()
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    for word in words:
        assert word in lines[0], lines[0]


def port_units(data):
    """Units of each bottom-plate port of the weight set."""
    found = {}
    for side in "PN":
        for role, count in cdac.entities(data, side):
            found[role.bottom] = count
    return found


def stub_latched(text, offset=None):
    """The stand-in with a comparator that holds the plates' difference from the rising CLK edge, plus
    offset (V) where one is given. Its own comparator follows the plates while CLK is high, so it flips
    back when the group it decided moves them, and ngspice's steps then shrink until it stops."""
    follows = ("Bfallp fallp VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? (v(topp) < v(topn) ? 1 : 0) : 0)\n"
               "Bfalln falln VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? (v(topp) < v(topn) ? 0 : 1) : 0)\n")
    track = "Etrack difference VSS topn topp 1\n"
    if offset is not None:
        text = f".param stub_offset = {offset:.9e}\n" + text
        track = "Voffset offset VSS {stub_offset}\nEtrack difference offset topn topp 1\n"
    holds = (track +
             "Btrack tracking VSS V = 1 - v(on)\n"
             "Strack difference held tracking VSS stub_track\n"
             ".model stub_track sw vt=0.5 vh=0 ron=1 roff=1e15\n"
             "Chold held VSS 1p\n"
             "Bfallp fallp VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? 0.5 * (1 + tanh(v(held) / 1u)) : 0)\n"
             "Bfalln falln VSS V = {stub_decides} > 1.5 ? 1 : ({stub_decides} > 0.5 ? 0.5 * (1 - tanh(v(held) / 1u)) : 0)\n")
    assert follows in text
    return text.replace(follows, holds)
