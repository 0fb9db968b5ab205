"""Non-binary weight sets"""

import json
import math
from fractions import Fraction

from cadris.files import InputError, read_json, write_atomic

# The paper's first two groups, 64 and 34 units, set the ratio of every next group to the one above.
PAPER_RADIX = Fraction(32, 17)
BITS_RANGE = (4, 14)

# Unit capacitor: one cap_mim_m3_1 of the PDK
UNIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
UNIT_W_UM = 2.0
UNIT_L_UM = 2.0
MIM_CA_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15
MIM_MISMATCH = 4.7e-3


def unit_capacitance(w_um=UNIT_W_UM, l_um=UNIT_L_UM):
    """Capacitance (F) and relative mismatch sigma of one MIM unit, from the PDK's model formula."""
    area = (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)
    return MIM_CA_F_PER_UM2 * area, MIM_MISMATCH / math.sqrt(area)


def check_size(bits, split):
    if isinstance(bits, bool) or not isinstance(bits, int) or not BITS_RANGE[0] <= bits <= BITS_RANGE[1]:
        raise InputError(f"bits = {bits!r} is outside {BITS_RANGE[0]} to {BITS_RANGE[1]}")
    if isinstance(split, bool) or not isinstance(split, int) or not 0 <= split <= bits - 2:
        raise InputError(f"split-msbs = {split!r} is outside 0 to {bits - 2} for {bits} bits")


def derive(bits, split, unit_lsb=1, radix=PAPER_RADIX):
    """Groups in units for the given resolution: the first is 2^(N-2) LSB and each next one is the one
    above divided by the radix, rounded to whole units (to an even number for the split groups).
    Below one unit the groups halve exactly down to one LSB, as a resistor string would."""
    check_size(bits, split)
    unit_lsb = Fraction(unit_lsb)
    groups = [Fraction(2 ** (bits - 2)) / unit_lsb]
    one_lsb = 1 / unit_lsb
    while groups[-1] > one_lsb:
        upper = groups[-1]
        if upper > 1:
            step = 2 if len(groups) < split else 1
            lower = Fraction(round(upper / radix / step) * step)
            lower = max(lower, Fraction(step))
        else:
            lower = upper / 2
        if lower >= upper:
            lower = upper / 2
        groups.append(lower)
    return groups, one_lsb


def binary(bits):
    """Binary groups of the same resolution: 2^(N-2) down to one unit."""
    check_size(bits, 0)
    return [Fraction(2 ** (bits - 2 - k)) for k in range(bits - 1)], Fraction(1)


def figures(bits, split, groups, termination, unit_lsb=1):
    """Every quantity of a weight set, with groups and termination in units and figures in LSB."""
    unit_lsb = Fraction(unit_lsb)
    lsb_groups = [group * unit_lsb for group in groups]
    total_lsb = sum(lsb_groups) + termination * unit_lsb
    weights = [2 * group for group in lsb_groups] + [Fraction(1)]
    redundancy = [sum(weights[index + 1:]) - weights[index] + 1 for index in range(len(weights))]
    total_redundancy = 2 * total_lsb - 2 ** bits
    return {
        "bits": bits,
        "split_msbs": split,
        "decisions": len(weights),
        "unit_lsb": _number(unit_lsb),
        "groups": [_number(group) for group in groups],
        "termination": _number(termination),
        "total_units": _number(sum(groups) + termination),
        "total_lsb": _number(total_lsb),
        "weights": [_number(weight) for weight in weights],
        "redundancy": [_number(value) for value in redundancy],
        "total_redundancy": _number(total_redundancy),
        "decoder_offset": _number(total_redundancy / 2),
        "window_fraction": _number(Fraction(2 ** bits, 2 * total_lsb), 6),
    }


def _number(value, digits=None):
    value = Fraction(value)
    if value.denominator == 1:
        return int(value)
    return round(float(value), digits or 9)


def weight_set(bits, split, binary_set=False, unit_lsb=1, command=""):
    """The weights file's contents."""
    if binary_set:
        groups, termination = binary(bits)
        split = min(split, bits - 2)
    else:
        groups, termination = derive(bits, split, unit_lsb)
    data = {"source": command or f"cadris weights --bits {bits} --split-msbs {split}"}
    data |= figures(bits, split, groups, termination, unit_lsb)
    data["kind"] = "binary" if binary_set else "non-binary"
    data["radix"] = None if binary_set else str(PAPER_RADIX)
    capacitance, mismatch = unit_capacitance()
    data["unit"] = {"device": UNIT_DEVICE, "w_um": UNIT_W_UM, "l_um": UNIT_L_UM,
                    "capacitance_fF": round(capacitance * 1e15, 4), "mismatch_sigma": round(mismatch, 6)}
    check(data, "derived set")
    return data


def check(data, where):
    """Refuse a weight set that is not self-consistent. Each message names the key at fault."""
    for key in ("bits", "split_msbs", "decisions", "groups", "termination", "total_units", "total_lsb", "weights",
                "redundancy", "total_redundancy", "decoder_offset", "window_fraction"):
        if key not in data:
            raise InputError(f"{where}: key '{key}' is missing")
    bits, split = data["bits"], data["split_msbs"]
    try:
        check_size(bits, split)
    except InputError as error:
        raise InputError(f"{where}: {error}") from None
    groups = data["groups"]
    if not isinstance(groups, list) or not groups or not all(_is_number(group) and group > 0 for group in groups):
        raise InputError(f"{where}: groups must be a list of positive numbers")
    if not _is_number(data["termination"]) or data["termination"] <= 0:
        raise InputError(f"{where}: termination = {data['termination']!r} must be a positive number")
    if split > len(groups):
        raise InputError(f"{where}: split_msbs = {split} exceeds the {len(groups)} groups")
    for index in range(split):
        if Fraction(groups[index]) % 2 != 0:
            raise InputError(f"{where}: groups[{index}] = {groups[index]} is a split group and must be even")
    unit_lsb = data.get("unit_lsb", 1)
    if not _is_number(unit_lsb) or unit_lsb <= 0:
        raise InputError(f"{where}: unit_lsb = {unit_lsb!r} must be a positive number")
    expected = figures(bits, split, [Fraction(group).limit_denominator(1 << 20) for group in groups],
                       Fraction(data["termination"]).limit_denominator(1 << 20), Fraction(unit_lsb).limit_denominator(1 << 20))
    for index, value in enumerate(expected["redundancy"]):
        if value < 0:
            raise InputError(f"{where}: redundancy of decision {index + 1} is {value} LSB; a weight set may not be negative there")
    for key in ("decisions", "total_units", "total_lsb", "weights", "redundancy", "total_redundancy", "decoder_offset", "window_fraction"):
        if not _close(data[key], expected[key]):
            raise InputError(f"{where}: {key} = {data[key]} does not follow from the groups ({expected[key]})")
    if expected["total_redundancy"] < 0:
        raise InputError(f"{where}: total_redundancy = {expected['total_redundancy']} LSB is negative")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _close(a, b):
    if isinstance(a, list) or isinstance(b, list):
        return isinstance(a, list) and isinstance(b, list) and len(a) == len(b) and all(map(_close, a, b))
    return _is_number(a) and abs(a - b) <= 1e-6 * max(1, abs(b))


def load(path):
    """Read a weights file and check it."""
    data = read_json(path, "weights file")
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a table of weights")
    check(data, str(path))
    return data


def save(data, path):
    write_atomic(path, json.dumps(data, indent=2) + "\n")


def lsb_groups(data):
    """Group sizes in LSB, k = 1 .. M-1."""
    return [group * data.get("unit_lsb", 1) for group in data["groups"]]


def summary(data):
    """Lines that describe a weight set."""
    lines = [f"{data['bits']}-bit {data.get('kind', 'non-binary')} set, {data['decisions']} decisions, "
             f"{data['split_msbs']} split groups"]
    lines.append(f"  groups (units of {data.get('unit_lsb', 1)} LSB): {' '.join(str(group) for group in data['groups'])}, termination {data['termination']}")
    lines.append(f"  C_T = {data['total_units']} units = {data['total_lsb']} LSB, R = {data['total_redundancy']} LSB, "
                 f"decoder offset {data['decoder_offset']} LSB")
    lines.append(f"  weights (LSB): {' '.join(str(weight) for weight in data['weights'])}")
    lines.append(f"  redundancy (LSB): {' '.join(str(value) for value in data['redundancy'])}")
    lines.append(f"  nominal input window: +-{data['window_fraction']:.4f} VREF (+-{data['window_fraction'] * 1.8:.4f} V at 1.8 V)")
    return lines


# Published figures of the paper's 11-bit set (Section II)
PAPER_PUBLISHED = {"first group (units)": 64, "second group (units)": 34,
                   "redundancy between them (units)": 4, "redundancy at the MSB (LSB)": 160}


def paper():
    """The paper's 11-bit set rebuilt: units of 8 LSB, the last three decisions on fractional units."""
    data = weight_set(11, 2, unit_lsb=8, command="cadris weights --paper")
    groups = data["groups"]
    rebuilt = {"first group (units)": groups[0], "second group (units)": groups[1],
               "redundancy between them (units)": 2 * groups[1] - groups[0],
               "redundancy at the MSB (LSB)": data["redundancy"][0]}
    return data, rebuilt
