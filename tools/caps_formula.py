"""Group capacitances by the kit's formula and the extracted wiring"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cadris.array import caps as arraycaps, cdac  # noqa: E402
from cadris.files import InputError, read_json, read_text  # noqa: E402

LIMIT = 0.01
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", re.IGNORECASE)


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise InputError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def read_netlist(path):
    """MIM units as {(top plate, bottom plate): [(w, l, m)]} and capacitors as {(net, net): fF}. Resistors
    are Magic's substrate ties and carry no capacitance."""
    arraycaps.read_subckt(path)
    text = read_text(path, "netlist", errors="replace")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    units, couplings = {}, {}
    for number_, line in enumerate(lines, 1):
        where = f"{path}:{number_}"
        fields = line.split()
        if not fields or fields[0][0] in "*." or fields[0].startswith("$"):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 4 or fields[3] != MIM:
                raise InputError(f"{where}: {fields[0]} is not a {MIM} with two plates")
            parameters = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in parameters or "l" not in parameters:
                raise InputError(f"{where}: {fields[0]} has no w or no l")
            size = (number(parameters["w"], where), number(parameters["l"], where),
                    number(parameters.get("m", parameters.get("mult", "1")), where))
            units.setdefault((fields[1], fields[2]), []).append(size)
        elif kind == "C":
            if len(fields) != 4:
                raise InputError(f"{where}: capacitor line not understood: {line.strip()!r}")
            pair = tuple(sorted(fields[1:3]))
            couplings[pair] = couplings.get(pair, 0.0) + number(fields[3], where) * 1e15
        elif kind != "R":
            raise InputError(f"{where}: element {fields[0]} is neither a MIM unit, a capacitor nor a substrate tie")
    return units, couplings


def read_header(path):
    """ca and dw of the run's corner; a mismatch sample is refused, because the formula has no mismatch."""
    text = read_text(path, "header")
    if re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\s*$", text):
        raise InputError(f"{path}: a mismatch sample (MC_MM_SWITCH=1); take a run without mismatch")
    ca, dw_um, _ = arraycaps.cards_mim_parameters(text, Path(path).parent, str(path))
    return ca, dw_um


def read_caps(path, data):
    """{port: {top: fF}} of the linearity bench, with every port that the weights file needs."""
    record = read_json(path, "capacitance file")
    matrix = record.get("caps_fF") if isinstance(record, dict) else None
    if not isinstance(matrix, dict):
        raise InputError(f"{path}: key 'caps_fF' is missing")
    for side in cdac.SIDES:
        for role, _ in cdac.entities(data, side):
            value = matrix.get(role.bottom, {}).get(role.top) if isinstance(matrix.get(role.bottom), dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise InputError(f"{path}: caps_fF.{role.bottom}.{role.top} = {value!r} is not a positive capacitance")
    return matrix


def rows(data, matrix, units, couplings, ca, dw_um):
    """Each group, half and termination: formula, wiring to its own top plate and the .ac figure (fF)."""
    found = []
    for side in cdac.SIDES:
        for role, _ in cdac.entities(data, side):
            sizes = units.get((role.top, role.bottom), [])
            formula = sum(arraycaps.formula_fF(w, l, ca, dw_um) * m for w, l, m in sizes)
            wiring = couplings.get(tuple(sorted((role.top, role.bottom))), 0.0)
            simulated = matrix[role.bottom][role.top]
            found.append({"port": role.bottom, "label": f"{side} {role.label}", "units": sum(m for _, _, m in sizes),
                          "formula": formula, "wiring": wiring, "simulated": simulated,
                          "difference": (formula + wiring) / simulated - 1,
                          "above_formula": simulated / formula - 1 if formula else float("inf")})
    return found


def worst(found):
    """The row furthest from the .ac figure; the first of equals."""
    return max(found, key=lambda row: abs(row["difference"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the linearity bench's group capacitances with the kit's formula plus the extracted wiring.")
    parser.add_argument("run", help="run folder of the linearity bench (cells.spice, header.spice, caps.json)")
    parser.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest difference, as a fraction")
    args = parser.parse_args(argv)
    run = Path(args.run)

    try:
        data, _ = cdac.read_weights(args.weights)
        units, couplings = read_netlist(run / "cells.spice")
        ca, dw_um = read_header(run / "header.spice")
        matrix = read_caps(run / "caps.json", data)
    except InputError as error:
        print(f"caps_formula: {error}", file=sys.stderr)
        return 2

    # Print every group beside its .ac figure
    found = rows(data, matrix, units, couplings, ca, dw_um)
    print(f"caps_formula: {run}, unit {arraycaps.formula_fF(data['unit']['w_um'], data['unit']['l_um'], ca, dw_um):.4f} fF "
          f"by the formula ({ca * 1e15:g} fF/um2, dw {dw_um:g} um)")
    print("  entity                port   units  formula (fF)  wiring (fF)  sum (fF)    .ac (fF)  sum vs .ac  .ac vs formula")
    for row in found:
        print(f"  {row['label']:20s}  {row['port']:5s}  {row['units']:5g}  {row['formula']:12.3f}  {row['wiring']:11.3f}  "
              f"{row['formula'] + row['wiring']:8.3f}  {row['simulated']:10.3f}  {row['difference']:+10.3%}  {row['above_formula']:+14.2%}")

    # Hold the sum to the .ac figure
    far = worst(found)
    passed = abs(far["difference"]) <= args.limit
    print(f"caps_formula: largest difference {far['difference']:+.3%} ({far['label']}, {far['port']}), "
          f"{'within' if passed else 'outside'} +-{args.limit:.0%}; .ac lies {min(row['above_formula'] for row in found):+.2%} "
          f"to {max(row['above_formula'] for row in found):+.2%} from the formula alone")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
