"""Wiring capacitance per net of an extracted netlist"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cadris.files import write_atomic  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


class CheckError(Exception):
    """The netlist or the report could not be read."""


def farads(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)", text, re.IGNORECASE)
    if not match:
        raise CheckError(f"{where}: capacitance {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def read(path):
    """{net: fF} summed over every capacitor that touches the net, and the netlist's total in fF."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    per_net, total, count = {}, 0.0, 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CheckError(f"{path}:{number}: capacitor line not understood: {line.strip()!r}")
        _name, first, second, value = match.groups()
        femto = farads(value, f"{path}:{number}") * 1e15
        total += femto
        count += 1
        for net in {first, second}:
            per_net[net] = per_net.get(net, 0.0) + femto
    if count == 0:
        raise CheckError(f"{path}: no capacitor lines")
    return per_net, total


def report_total(path, cell):
    """CELL.wiring_fF of a sign-off report."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        return float(figures[f"{cell}.wiring_fF"])
    except FileNotFoundError:
        raise CheckError(f"{path}: no such report") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: no figure {cell}.wiring_fF") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/comparator.spice")
    parser.add_argument("--nets", nargs="+", required=True, help="nets to print")
    parser.add_argument("--report", help="sign-off report whose CELL.wiring_fF the total must equal")
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--write", help="also write every capacitor line, as an estimate for the sizing tool")
    args = parser.parse_args(argv)
    try:
        per_net, total = read(args.netlist)
        missing = [net for net in args.nets if net not in per_net]
        if missing:
            raise CheckError(f"{args.netlist}: no capacitor on net {missing[0]}")
        reported = report_total(args.report, args.cell) if args.report else None
    except CheckError as error:
        print(f"wiring_caps: {error}", file=sys.stderr)
        return 2

    # Keep the capacitors as the sizing tool's wiring estimate
    if args.write:
        lines = [line for line in Path(args.netlist).read_text(errors="replace").splitlines() if line[:1].upper() == "C"]
        write_atomic(args.write, f"* Wiring capacitance of the extracted comparator, the sizing tool's estimate\n"
                                 f"* Written by tools/wiring_caps.py from {args.netlist}\n" + "\n".join(lines) + "\n")
        print(f"wiring_caps: wrote {args.write} ({len(lines)} capacitors)")

    # Print the chosen nets and the total
    print(f"wiring_caps: {args.netlist}")
    print("| net | wiring capacitance (fF) |")
    print("|---|---|")
    for net in args.nets:
        print(f"| {net} | {per_net[net]:.2f} |")
    print(f"wiring_caps: total {total:.2f} fF")
    if reported is None:
        return 0

    # Check the total against the sign-off report
    agree = abs(total - reported) <= 0.01 + 1e-3 * abs(reported)
    print(f"wiring_caps: sign-off report {reported:.2f} fF, {'equal' if agree else 'different'}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
