"""Behavioural conversion loop"""

import math
from dataclasses import dataclass, field

import numpy as np

from cadris.files import InputError
from cadris.study import decoder, weights as weightset


@dataclass
class Array:
    """Capacitances of both sides of the DAC (any unit, the same for all). Split groups are given as
    their two halves: the half that starts at VREF and the half that starts at VSS."""
    data: dict
    p: list            # per group: a capacitance, or (VREF half, VSS half) for a split group
    n: list
    termination_p: float
    termination_n: float
    parasitic_p: float = 0.0
    parasitic_n: float = 0.0
    vref: float = 1.8
    offset: float = 0.0          # comparator offset at its input (V), positive favours a positive decision
    noise: float = 0.0           # comparator input noise, rms (V)
    seed: int = 1
    # Fixed threshold errors: {decision k (1 .. M): differential error in LSB (VREF / C_T) added to what
    # the comparator sees at decision k}; positive favours a positive decision, as the offset does
    errors: dict = None
    # First-order settling of the bottom plates: None settles fully; otherwise t/tau, the time from a move
    # to the next decision in time constants, one number for every group or one per group k = 1 .. M-1
    n_tau: object = None
    # Decision period in units of that time t: the rest of a move decays by e^(-period t/tau) per later
    # decision. 1 (the default) is the conservative reading; a 16 ns clock with 11 ns to settle is 16/11
    period: float = 1.0
    rng: np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        # Refuse a weight set that does not follow from its groups, as every command does
        weightset.check(self.data, "weight set of the loop")
        groups = len(self.data["groups"])
        if len(self.p) != groups or len(self.n) != groups:
            raise ValueError(f"the array needs {groups} groups per side, has {len(self.p)} and {len(self.n)}")
        self.errors = _check_errors(self.errors, self.data["decisions"])
        self.n_tau = _check_n_tau(self.n_tau, groups)
        if not _is_number(self.period) or not math.isfinite(self.period) or self.period < 1:
            raise InputError(f"period = {self.period!r}: the decision period must be a finite number of at least 1 "
                             "(in units of the settling time)")
        self.rng = np.random.default_rng(self.seed)


def _is_number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)


def _check_errors(errors, decisions):
    """Threshold errors as {decision: LSB}, or one line naming the entry at fault."""
    if errors is None:
        return {}
    if not isinstance(errors, dict):
        raise InputError(f"errors = {errors!r}: give a table of decision (1 to {decisions}) to error in LSB")
    checked = {}
    for decision, error in errors.items():
        if not _is_number(decision) or int(decision) != decision or not 1 <= decision <= decisions:
            raise InputError(f"errors: decision {decision!r} does not exist; the set has decisions 1 to {decisions}")
        if not _is_number(error) or not math.isfinite(error):
            raise InputError(f"errors: the error at decision {decision} is {error!r}, not a finite number of LSB")
        checked[int(decision)] = float(error)
    return checked


def _check_n_tau(n_tau, groups):
    """Settling per group as a list of t/tau (inf settles fully), or None, or one line naming the entry at fault."""
    if n_tau is None:
        return None
    values = [n_tau] * groups if _is_number(n_tau) else n_tau
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != groups:
        raise InputError(f"n_tau = {n_tau!r}: give one number, or one per group ({groups})")
    for index, value in enumerate(values):
        if not _is_number(value) or math.isnan(value) or value <= 0:
            raise InputError(f"n_tau of group {index + 1} is {value!r}: settling needs a positive number of time constants")
    return [float(value) for value in values]


def ideal(data, unit=1.0, parasitic=0.0, **options):
    """An array of exact unit multiples."""
    split = data["split_msbs"]
    sides = []
    for _ in range(2):
        side = []
        for index, group in enumerate(weightset.lsb_groups(data)):
            side.append((group * unit / 2, group * unit / 2) if index < split else group * unit)
        sides.append(side)
    termination = data["termination"] * data.get("unit_lsb", 1) * unit
    return Array(data, sides[0], sides[1], termination, termination, parasitic, parasitic, **options)


def _halves(value):
    return value if isinstance(value, (tuple, list)) else (value, None)


def decisions(array, vin):
    """Decisions (inputs x M) of a conversion of each differential input vin (V), bottom-plate sampled
    around VREF/2. The comparator compares the two top plates after every step. With array.n_tau, each
    bottom plate follows its move as a first-order RC of its group: the part e^(-t/tau) of the move is
    still missing at the next decision and e^(-period t/tau) less of it at each later one. The plates are
    settled at their start levels before decision 1."""
    data = array.data
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    count = vin.size
    split = data["split_msbs"]
    vref = array.vref
    vinp, vinn = vref / 2 + vin / 2, vref / 2 - vin / 2

    # Capacitors per side: each entry (capacitance, group index, half); bottom voltage after sampling
    def side(groups, termination):
        caps, starts = [], []
        for index, group in enumerate(groups):
            first, second = _halves(group)
            if index < split:
                caps += [first, second]
                starts += [vref, 0.0]
            else:
                caps.append(first)
                starts.append(vref)
        caps.append(termination)
        starts.append(0.0)
        return np.asarray(caps, dtype=float), np.tile(np.asarray(starts), (count, 1))

    caps_p, bottom_p = side(array.p, array.termination_p)
    caps_n, bottom_n = side(array.n, array.termination_n)
    total_p = caps_p.sum() + array.parasitic_p
    total_n = caps_n.sum() + array.parasitic_n

    # Column of each group's capacitor (its first half for a split group)
    columns, column = [], 0
    for index in range(len(array.p)):
        columns.append(column)
        column += 2 if index < split else 1

    # Settling: the part of each plate's move still missing (V), and its decay per column
    settling = array.n_tau is not None
    if settling:
        first = np.zeros(caps_p.size)       # e^(-t/tau): what is left of a move at the next decision
        later = np.zeros(caps_p.size)       # e^(-period t/tau): the further decay per later decision
        for index, n_tau in enumerate(array.n_tau):
            width = 2 if index < split else 1
            first[columns[index]:columns[index] + width] = math.exp(-n_tau)
            later[columns[index]:columns[index] + width] = math.exp(-n_tau * array.period)
        missing_p, missing_n = np.zeros_like(bottom_p), np.zeros_like(bottom_n)
    lsb = vref / data["total_lsb"]

    result = np.zeros((count, data["decisions"]), dtype=int)
    for step in range(data["decisions"]):
        plate_p, plate_n = (bottom_p - missing_p, bottom_n - missing_n) if settling else (bottom_p, bottom_n)
        top_p = vref / 2 + (plate_p @ caps_p - vinp * caps_p.sum()) / total_p
        top_n = vref / 2 + (plate_n @ caps_n - vinn * caps_n.sum()) / total_n
        seen = top_n - top_p + array.offset + array.errors.get(step + 1, 0.0) * lsb
        if array.noise:
            seen = seen + array.rng.normal(0.0, array.noise, count)
        positive = seen > 0
        result[:, step] = positive
        if step == data["decisions"] - 1:
            break
        column = columns[step]
        if settling:
            before_p, before_n = bottom_p.copy(), bottom_n.copy()
        if step < split:
            # A positive decision lifts P's low half and drops N's high half; a negative one the reverse
            bottom_p[:, column + 1] = np.where(positive, vref, bottom_p[:, column + 1])
            bottom_n[:, column] = np.where(positive, 0.0, bottom_n[:, column])
            bottom_p[:, column] = np.where(positive, bottom_p[:, column], 0.0)
            bottom_n[:, column + 1] = np.where(positive, bottom_n[:, column + 1], vref)
        else:
            # Monotonic: the side that is high drops its group to VSS
            bottom_n[:, column] = np.where(positive, 0.0, bottom_n[:, column])
            bottom_p[:, column] = np.where(positive, bottom_p[:, column], 0.0)
        if settling:
            missing_p = missing_p * later + (bottom_p - before_p) * first
            missing_n = missing_n * later + (bottom_n - before_n) * first
    return result


def codes(array, vin):
    return decoder.decode(decisions(array, vin), array.data)


def window(data, vref=1.8):
    """Half-width (V) of the nominal differential input window, 2^N / (2 C_T) of VREF. It is worked out
    from C_T rather than read from window_fraction, which the file keeps rounded."""
    return vref * 2 ** data["bits"] / (2 * data["total_lsb"])


@dataclass
class Linearity:
    edges: np.ndarray          # input (V) of each transition c -> c+1, c = 0 .. 2^N - 2
    widths: np.ndarray         # width (V) of each code 0 .. 2^N - 1 inside the window
    lsb: float                 # endpoint-fit LSB (V)
    dnl: np.ndarray            # codes 1 .. 2^N - 2, LSB; a missing code counts as -1
    inl: np.ndarray            # codes 1 .. 2^N - 2, LSB, endpoint fit
    missing: list

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))


def linearity(array, steps=None):
    """Find every code edge by bisection inside the nominal input window, then DNL and INL."""
    data = array.data
    codes_count = 2 ** data["bits"]
    half = window(data, array.vref)
    steps = steps or data["bits"] + 24
    targets = np.arange(1, codes_count)
    low = np.full(targets.size, -half)
    high = np.full(targets.size, half)

    # Each edge is the lowest input whose code reaches its target; outside the window it sits on the bound
    at_low = codes(array, low) >= targets
    at_high = codes(array, high) >= targets
    for _ in range(steps):
        middle = (low + high) / 2
        above = codes(array, middle) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    edges = np.where(at_low, -half, np.where(at_high, (low + high) / 2, half))

    bounds = np.concatenate([[-half], edges, [half]])
    widths = np.diff(bounds)
    lsb_ideal = 2 * half / codes_count
    missing = [int(code) for code in np.nonzero(widths <= 1e-6 * lsb_ideal)[0]]

    # Endpoint fit over the inner codes
    lsb = (edges[-1] - edges[0]) / (codes_count - 2)
    inner = widths[1:-1]
    dnl = inner / lsb - 1
    dnl[inner <= 1e-6 * lsb_ideal] = -1.0
    line = edges[0] + lsb * np.arange(codes_count - 1)
    inl = ((edges - line) / lsb)[1:]
    return Linearity(edges, widths, lsb, dnl, inl, missing)
