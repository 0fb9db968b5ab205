"""Top-plate common mode and switching energy of the array"""

import json
from dataclasses import dataclass

import numpy as np

from cadris.study import convert, weights as weightset
from cadris.files import InputError, read_json, write_atomic

# Oxide capacitance of the 1.8 V devices (toxe 4.148 nm in the PDK's models)
COX_FF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3
ROUTING_ALLOWANCE_FF = 20.0
CAPS_FILE = "data/cdac_caps.json"

# The paper's Table 1 for its 11-bit binary array, in C VREF^2, and its maximum common-mode change
PAPER_ENERGY = {"split": 682, "monotonic": 512, "partial": 400}
PAPER_CM_CHANGE = {"split": 0, "monotonic": 1 / 2, "partial": 1 / 16}
PAPER_CLAIM = 1 / 16
POINTS_PER_LSB = 16
EXHAUSTIVE_DECISIONS = 12
RAMP_POINTS = 4096


@dataclass
class Side:
    """One side of the array in unit capacitors, after sampling: each capacitor's size and its
    start level (1 for VREF, 0 for VSS), and where each group's capacitors sit."""
    caps: np.ndarray
    starts: np.ndarray
    columns: list        # per switched group: (VREF half, VSS half) for a split group, (column,) for a monotonic one
    parasitic: float


def side(data, split, parasitic):
    """Capacitors of one side; a split group is halved even when it is odd, for what-if split counts."""
    caps, starts, columns = [], [], []
    for index, group in enumerate(data["groups"]):
        if index < split:
            columns.append((len(caps), len(caps) + 1))
            caps += [group / 2, group / 2]
            starts += [1.0, 0.0]
        else:
            columns.append((len(caps),))
            caps.append(group)
            starts.append(1.0)
    caps.append(data["termination"])
    starts.append(0.0)
    return Side(np.asarray(caps, float), np.asarray(starts, float), columns, parasitic)


class Conversion:
    """Bottom plates and top plates of both sides for a batch of inputs, in units of VREF.
    Each top plate holds the charge it sampled at VCM = VREF/2 with its bottom plates on the input."""

    def __init__(self, p, n, vin):
        self.p, self.n = p, n
        self.vin = np.asarray(vin, float)
        self.bottom = {}
        self.charge = {}
        for name, item, sign in (("p", p, 1), ("n", n, -1)):
            sampled = 0.5 + sign * self.vin / 2
            self.bottom[name] = np.outer(sampled, np.ones(item.caps.size))
            self.charge[name] = item.caps.sum() * (0.5 - sampled) + item.parasitic * 0.5

    def top(self, name):
        item = self.p if name == "p" else self.n
        return (self.charge[name] + self.bottom[name] @ item.caps) / (item.caps.sum() + item.parasitic)

    def common_mode(self):
        return (self.top("p") + self.top("n")) / 2

    def move(self, targets):
        """Set bottom plates, {side: (column, level array)}, and return the energy drawn from VREF,
        in C_u VREF^2: VREF times the charge that flows into every bottom plate on VREF afterwards."""
        before = {name: (self.bottom[name].copy(), self.top(name)) for name in ("p", "n")}
        for name, changes in targets.items():
            for column, level in changes:
                self.bottom[name][:, column] = level
        energy = 0.0
        for name in ("p", "n"):
            item = self.p if name == "p" else self.n
            bottom_before, top_before = before[name]
            top_after = self.top(name)
            on_vref = self.bottom[name] == 1.0
            charge = ((1.0 - top_after)[:, None] - (bottom_before - top_before[:, None])) * item.caps
            energy = energy + np.where(on_vref, charge, 0.0).sum(axis=1)
        return energy

    def set_up(self):
        """Bottom plates from the sampled input to their start levels."""
        count = self.vin.size
        return self.move({name: [(column, np.full(count, level)) for column, level in enumerate(item.starts)]
                          for name, item in (("p", self.p), ("n", self.n))})

    def decide(self, step, positive):
        """Switch the group of decision step (0-based) after a decision of the given signs."""
        columns_p, columns_n = self.p.columns[step], self.n.columns[step]
        if len(columns_p) == 2:
            # A positive decision lifts P's low half and drops N's high half; a negative one the reverse
            high_p, low_p = columns_p
            high_n, low_n = columns_n
            return self.move({
                "p": [(low_p, np.where(positive, 1.0, self.bottom["p"][:, low_p])),
                      (high_p, np.where(positive, self.bottom["p"][:, high_p], 0.0))],
                "n": [(high_n, np.where(positive, 0.0, self.bottom["n"][:, high_n])),
                      (low_n, np.where(positive, self.bottom["n"][:, low_n], 1.0))],
            })
        # Monotonic: the side that is high drops its group to VSS
        (column_p,), (column_n,) = columns_p, columns_n
        return self.move({
            "p": [(column_p, np.where(positive, self.bottom["p"][:, column_p], 0.0))],
            "n": [(column_n, np.where(positive, 0.0, self.bottom["n"][:, column_n]))],
        })


def array_parasitic(caps_path=CAPS_FILE):
    """Each top plate's extracted capacitance to everything but its own bottom plates (fF), from cadris caps cdac."""
    data = read_json(caps_path, "array capacitance file (cadris caps cdac writes it)")
    found = {}
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        try:
            value = data["tops"][top]["parasitic_fF"]
        except (KeyError, TypeError):
            raise InputError(f"{caps_path}: key 'tops.{top}.parasitic_fF' is missing") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (np.isfinite(value) and value >= 0):
            raise InputError(f"{caps_path}: tops.{top}.parasitic_fF = {value!r} must be a number of at least 0")
        found[side] = float(value)
    return found


def array_ports(data):
    """Units of every bottom-plate port that the compiler draws for this weight set."""
    units = {}
    for side in "PN":
        for index, group in enumerate(data["groups"]):
            number = index + 1
            if index < data["split_msbs"]:
                units[f"B{side}A{number}"] = units[f"B{side}B{number}"] = group / 2
            else:
                units[f"B{side}{number}"] = group
        units[f"B{side}T"] = data["termination"]
    return units


def extracted_from(data, caps_path=CAPS_FILE):
    """Why the extracted array of caps_path is not this weight set's, or None when it is (same groups and
    unit capacitance)."""
    caps = read_json(caps_path, "array capacitance file (cadris caps cdac writes it)")
    drawn_unit = caps.get("unit_fF") if isinstance(caps, dict) else None
    if isinstance(drawn_unit, bool) or not isinstance(drawn_unit, (int, float)) or not drawn_unit > 0:
        raise InputError(f"{caps_path}: unit_fF = {drawn_unit!r} must be a capacitance above 0")
    drawn = {}
    for port, record in (caps.get("ports") or {}).items():
        units = record.get("units") if isinstance(record, dict) else None
        if isinstance(units, bool) or not isinstance(units, (int, float)):
            raise InputError(f"{caps_path}: ports.{port}.units = {units!r} is not a number")
        drawn[port] = units
    if not drawn:
        raise InputError(f"{caps_path}: key 'ports' is missing or empty")

    # Compare the unit, then every port's count
    unit = data["unit"]["capacitance_fF"]
    if abs(drawn_unit - unit) > 1e-6 * unit:
        return f"its unit is {drawn_unit:g} fF, this set's {unit:g} fF"
    wanted = array_ports(data)
    if set(drawn) != set(wanted):
        return f"its {len(drawn)} bottom-plate ports are not this set's {len(wanted)}"
    for port, units in wanted.items():
        if abs(drawn[port] - units) > 1e-9:
            return f"its {port} has {drawn[port]:g} units, this set {units:g}"
    return None


def default_parasitic(sizes_path="cells/comparator.sizes.json", caps_path=CAPS_FILE):
    """Top-plate parasitic of each side (fF): the extracted array's own figure, the input device's gate area
    times the oxide capacitance, and a routing allowance. Returns ({side: fF}, how it was found)."""
    from cadris.comparator.schematic import load_sizes
    array = array_parasitic(caps_path)
    w, l, _ = load_sizes(sizes_path)["Min1"]
    gate = w * l * COX_FF_PER_UM2
    sides = {side: value + gate + ROUTING_ALLOWANCE_FF for side, value in array.items()}
    how = [f"array {array['p']:.1f} fF on TOPP and {array['n']:.1f} fF on TOPN to all but their own bottom plates, from {caps_path}",
           f"Min1 gate {w:g} um x {l:g} um x {COX_FF_PER_UM2:.2f} fF/um2 = {gate:.1f} fF, from {sizes_path}",
           f"{ROUTING_ALLOWANCE_FF:g} fF routing allowance"]
    return sides, how


def paths(decisions):
    """Every decision path, first decision in the first column, from all zeros to all ones."""
    index = np.arange(2 ** decisions)
    return ((index[:, None] >> np.arange(decisions - 1, -1, -1)) & 1).astype(bool)


def path_inputs(data, decisions):
    """Differential input (in VREF) that each path encodes: the centre of its raw code."""
    raw = decisions.astype(float) @ np.asarray(data["weights"], float)
    total = data["total_lsb"]
    return (raw - total + 0.5) / total


@dataclass
class Trace:
    levels: np.ndarray       # paths x M, common mode before each decision (fraction of VREF)
    decisions: np.ndarray    # paths x M
    codes: np.ndarray
    excursion: float         # largest |level - 1/2|
    worst_path: int
    worst_decision: int      # 1-based

    @property
    def worst_levels(self):
        return self.levels[self.worst_path]

    def distinct_levels(self):
        """The worst path's levels in decision order, each once."""
        levels = []
        for level in self.worst_levels:
            if not levels or abs(level - levels[-1]) > 1e-9:
                levels.append(float(level))
        return levels


def trace(data, parasitic_p, parasitic_n=None, split=None):
    """Common mode before every decision of every decision path. Parasitics are in unit capacitors."""
    from cadris.study import decoder
    split = data["split_msbs"] if split is None else split
    parasitic_n = parasitic_p if parasitic_n is None else parasitic_n
    count = data["decisions"]
    if count <= EXHAUSTIVE_DECISIONS:
        every = paths(count)
    else:
        # Take the paths of an input ramp across the nominal window where every path would be too many
        array = convert.ideal(data, parasitic=(parasitic_p + parasitic_n) / 2 * data.get("unit_lsb", 1), vref=1.0)
        half = 2 ** data["bits"] / (2 * data["total_lsb"])
        ramp = np.linspace(-half, half, RAMP_POINTS)
        every = np.unique(convert.decisions(array, ramp).astype(bool), axis=0)
    conversion = Conversion(side(data, split, parasitic_p), side(data, split, parasitic_n), path_inputs(data, every))
    conversion.set_up()
    levels = np.zeros(every.shape)
    for step in range(count):
        levels[:, step] = conversion.common_mode()
        if step < count - 1:
            conversion.decide(step, every[:, step])

    # Pick the first path and decision that reach the largest excursion, ties within rounding included
    distance = np.abs(levels - 0.5)
    largest = distance.max()
    flat = int(np.argmax(distance >= largest - 1e-12))
    worst_path, worst_step = divmod(flat, count)
    return Trace(levels, every, decoder.decode(every, data), float(largest), worst_path, worst_step + 1)


def smallest_split(data, parasitic, limit=PAPER_CLAIM):
    """The smallest split count whose excursion stays below the limit (fraction of VREF), or None."""
    for split in range(len(data["groups"]) + 1):
        if trace(data, parasitic, split=split).excursion < limit:
            return split
    return None


def energies(data, parasitic, points_per_lsb=POINTS_PER_LSB):
    """Average energy drawn from VREF per conversion (C_u VREF^2) for split, monotonic and partially
    monotonic switching of the same array, over a uniform input grid across the nominal window.
    Returns {scheme: (set-up after sampling, decisions)}."""
    codes = 2 ** data["bits"]
    lsb = 1.0 / data["total_lsb"]
    grid = (np.arange(codes * points_per_lsb) + 0.5) / points_per_lsb - codes / 2
    vin = grid * lsb

    # Decisions do not depend on the scheme, because every scheme moves the difference of the top plates alike
    array = convert.ideal(data, unit=1.0, parasitic=parasitic * data.get("unit_lsb", 1), vref=1.0)
    decided = convert.decisions(array, vin).astype(bool)

    schemes = {"split": len(data["groups"]), "monotonic": 0, "partial": data["split_msbs"]}
    result = {}
    for scheme, split in schemes.items():
        conversion = Conversion(side(data, split, parasitic), side(data, split, parasitic), vin)
        set_up = conversion.set_up()
        switching = np.zeros(vin.size)
        for step in range(data["decisions"] - 1):
            switching += conversion.decide(step, decided[:, step])
        result[scheme] = (float(set_up.mean()), float(switching.mean()))
    return result


def comparison_array(bits=11, split=2):
    """The binary array of the paper's Table 1: 2^(N-1) units a side, two split groups."""
    return weightset.weight_set(bits, split, binary_set=True)


def window_text(result, source):
    """benches/cm_window.spice: the window's ends and the worst path's levels, as fractions of VDD."""
    levels = result["levels"]
    choices = " : ".join(f"k < {index + 1.5:g} ? {level:.6f}" for index, level in enumerate(levels[:-1]))
    function = f"{choices} : {levels[-1]:.6f}" if choices else f"{levels[-1]:.6f}"
    return "\n".join([
        "* Common-mode window of the comparator, as fractions of VDD",
        f"* Written by `{source}` from the traced top-plate common mode. Do not edit.",
        "* cm_low and cm_high bound the window; cm_level(k) is the k-th distinct level of the worst path.",
        f".param cm_low = {result['cm_low']:.6f}",
        f".param cm_high = {result['cm_high']:.6f}",
        f".param cm_levels = {len(levels)}",
        f".func cm_level(k) {{{function}}}",
        "",
    ])


def analyse(data, parasitic_ff, parasitic_n_ff=None):
    """Everything that the swing command reports, with parasitics in fF."""
    unit_ff = data["unit"]["capacitance_fF"]
    parasitic_n_ff = parasitic_ff if parasitic_n_ff is None else parasitic_n_ff
    parasitic_p, parasitic_n = parasitic_ff / unit_ff, parasitic_n_ff / unit_ff
    found = trace(data, parasitic_p, parasitic_n)
    result = {
        "parasitic_fF": {"p": parasitic_ff, "n": parasitic_n_ff},
        "paths": int(found.decisions.shape[0]),
        "after_sampling": float(found.levels[:, 0].max()),
        "cm_low": float(found.levels.min()),
        "cm_high": float(found.levels.max()),
        "excursion": found.excursion,
        "worst": {"code": int(found.codes[found.worst_path]), "decision": found.worst_decision,
                  "decisions": [int(value) for value in found.decisions[found.worst_path]],
                  "levels": [float(value) for value in found.worst_levels]},
        "levels": found.distinct_levels(),
        "claim_holds": found.excursion < PAPER_CLAIM,
        "smallest_split": smallest_split(data, (parasitic_p + parasitic_n) / 2),
        "energy": {scheme: {"set_up": set_up, "decisions": switching, "total": set_up + switching}
                   for scheme, (set_up, switching) in energies(data, (parasitic_p + parasitic_n) / 2).items()},
    }
    return result


def report(data, result, name, vdd=1.8):
    """Lines of the swing command's report."""
    lines = [f"{name}: {data['bits']}-bit {data.get('kind', 'non-binary')} set, {data['decisions']} decisions, "
             f"{data['split_msbs']} split groups"]
    parasitic = result["parasitic_fF"]
    lines.append(f"  top-plate parasitic: {parasitic['p']:.1f} fF on TOPP, {parasitic['n']:.1f} fF on TOPN "
                 f"(unit capacitor {data['unit']['capacitance_fF']:g} fF)")
    if data["decisions"] <= EXHAUSTIVE_DECISIONS:
        lines.append(f"  decision paths traced: {result['paths']}, every path of {data['decisions']} decisions")
    else:
        lines.append(f"  decision paths traced: {result['paths']}, those of a {RAMP_POINTS}-point input ramp across the window")
    lines.append(f"  common mode after sampling: {result['after_sampling']:.4f} of VDD "
                 f"({result['after_sampling'] * vdd:.4f} V at {vdd:g} V)")
    worst = result["worst"]
    lines.append(f"  excursion: {result['excursion']:.4f} of VDD, {result['excursion'] * vdd * 1e3:.1f} mV at {vdd:g} V, "
                 f"first reached at decision {worst['decision']} of code {worst['code']}")
    lines.append(f"  window: {result['cm_low']:.4f} to {result['cm_high']:.4f} of VDD")
    if result["claim_holds"]:
        lines.append(f"  paper's claim (excursion below VREF/16 = {PAPER_CLAIM:.4f}): holds with {data['split_msbs']} split groups")
    else:
        smallest = result["smallest_split"]
        lines.append(f"  paper's claim (excursion below VREF/16 = {PAPER_CLAIM:.4f}): does not hold with "
                     f"{data['split_msbs']} split groups; "
                     + (f"it would hold from {smallest} split groups" if smallest is not None else "no split count meets it"))
    lines.append("  common mode before each decision of that path:")
    lines.append("    decision  decided  level (of VDD)  level (V)")
    for index, level in enumerate(worst["levels"]):
        lines.append(f"    {index + 1:8d}  {worst['decisions'][index]:7d}  {level:14.4f}  {level * vdd:9.4f}")
    return lines


def energy_lines(data, result, published=None):
    """Table of the average switching energies, in C_u VREF^2, with Table 1 beside it where given."""
    header = "    scheme      set-up  decisions     total"
    lines = [header + ("   Table 1" if published else "")]
    for scheme in ("split", "monotonic", "partial"):
        energy = result["energy"][scheme]
        line = f"    {scheme:10s} {energy['set_up']:7.1f} {energy['decisions']:10.1f} {energy['total']:9.1f}"
        if published:
            line += f" {published[scheme]:9g}"
        lines.append(line)
    return lines


def swing_command(args):
    data = weightset.load(args.weights)
    for option, value in (("--parasitic", args.parasitic), ("--parasitic-n", args.parasitic_n)):
        if value is not None and value is not True and not (value >= 0 and np.isfinite(value)):
            raise InputError(f"{option} = {value} fF must be a number of at least 0")

    # Take what is not given from the extracted array, the mean of both sides unless a bare --parasitic-n asks for each side
    per_side = args.parasitic_n is True
    how = []
    other_set = extracted_from(data) if args.parasitic is None or per_side else None
    if other_set:
        # Another set's drawn parasitic would scale this one wrongly, so it gets none
        sides = {"p": 0.0, "n": 0.0}
        how = [f"no parasitic: {CAPS_FILE} was extracted from another weight set ({other_set})"]
    elif args.parasitic is None or per_side:
        sides, how = default_parasitic(args.sizes)
        if not per_side:
            mean = (sides["p"] + sides["n"]) / 2
            sides = {"p": mean, "n": mean}
            how.append(f"mean of the two sides, {mean:.1f} fF")
    parasitic = sides["p"] if args.parasitic is None else args.parasitic
    parasitic_n = sides["n"] if per_side else args.parasitic_n
    if args.parasitic is not None:
        how.append("TOPP given" if per_side else "given")
    elif parasitic_n is not None and not per_side:
        how.append("TOPN given")
    source = f"cadris swing {args.weights}"

    result = analyse(data, parasitic, parasitic_n)
    lines = report(data, result, args.weights)
    lines[2:2] = [f"    ({line})" for line in how]

    # Paper's set beside its claim
    if data.get("source") == "cadris weights --paper":
        lines.append(f"  beside the paper (Section III.4): excursion {result['excursion']:.4f} VREF, published "
                     f"below {PAPER_CLAIM:g} VREF, difference {result['excursion'] - PAPER_CLAIM:+.4f} VREF")
        mono = sum(data["groups"][data["split_msbs"]:])
        lines.append(f"    The monotonic groups hold {mono:g} of {data['total_units']:g} units ({mono / data['total_units']:.0%}), "
                     f"and they lift the top plates by half that share of VREF after sampling.")
        lines.append("    An excursion below VREF/16 needs them to hold less than an eighth of the array.")

    # Energies of the binary array beside Table 1, then of this set
    binary = comparison_array()
    binary_result = {"energy": {scheme: {"set_up": a, "decisions": b, "total": a + b}
                                for scheme, (a, b) in energies(binary, 0.0).items()}}
    lines.append("  switching energy drawn from VREF, average per conversion over a uniform input grid")
    lines.append(f"  ({POINTS_PER_LSB} inputs per LSB across the nominal window), in C_u VREF^2:")
    lines.append(f"  11-bit binary array, {binary['total_units']} units a side, 2 split groups for the partial scheme, no parasitic:")
    lines += energy_lines(binary, binary_result, PAPER_ENERGY)
    lines.append(f"    Table 1 gives the split scheme an array of 2^N units a side, twice this one, so its decision "
                 f"energy compares with {2 * binary_result['energy']['split']['decisions']:.1f}.")
    for scheme, split in (("split", len(binary["groups"])), ("monotonic", 0), ("partial", binary["split_msbs"])):
        change = trace(binary, 0.0, split=split).excursion
        lines.append(f"    largest common-mode change, {scheme}: {change:.4f} VREF (Table 1: {PAPER_CM_CHANGE[scheme]:g} VREF)")
    lines.append(f"  {args.weights}, {data['total_units']:g} units a side, {data['split_msbs']} split groups, with the parasitic above:")
    lines += energy_lines(data, result)
    print("\n".join(lines))

    # Write the outputs only once everything is known
    output = args.output or str(args.weights).removesuffix(".json") + ".swing.json"
    record = {"source": source, "weights": str(args.weights), "parasitic_how": "; ".join(how)} | result
    write_atomic(output, json.dumps(record, indent=2) + "\n")
    print(f"cadris swing: wrote {output}")
    if args.window:
        write_atomic(args.window, window_text(result, source))
        print(f"cadris swing: wrote {args.window}")
    return 0
