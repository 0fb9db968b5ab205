"""ngspice runs for the tests"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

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
