"""Sizing of the double-tail comparator"""

import itertools
import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from cadris.comparator import gmid, predict
from cadris.comparator.schematic import TOPOLOGY, load_sizes
from cadris.files import InputError, read_json, write_atomic

BOLTZMANN = 1.380649e-23

# Fixed parts of the topology: length of each role, fingers, and the devices that are not searched
PAIR_L = 0.5
PAIR_NF = 4
TAIL_L = 1.0
MID_L = 0.5
FIXED = {
    "Mpre1": (3.0, 0.15, 1), "Mpre2": (3.0, 0.15, 1),
    "Mlatn1": (1.0, 0.15, 1), "Mlatn2": (1.0, 0.15, 1),
    "Minvn1": (0.5, 0.15, 1), "Minvn2": (0.5, 0.15, 1),
    "Minvp1": (1.0, 0.15, 1), "Minvp2": (1.0, 0.15, 1),
}
MID_WIDTH = 6.0

# Searched values, tried in every combination
TAIL_WIDTHS = (2.5, 3.0, 3.5)
PAIR_GM_ID = (14.0, 15.5)
LATCH_P_LENGTHS = (0.15, 0.18, 0.5)
LATCH_P_WIDTHS = (4.0, 8.0)
# The latch tail is held at 3 um to keep the grid at 36 points. Every 2 um latch tail of the last
# search missed the shift margin or the 3.4 ns aim.
LATCH_TAIL_WIDTH = 3.0

# Tail drain voltage while the pair integrates, for the current lookup
TAIL_VDS = 0.3
WIDTH_STEP = 0.5

# Margins the tool sizes against: a 40-sample sigma scatters by about 11 %
SIGMA_MARGIN = 0.75
SHIFT_MARGIN = 0.8
# Keep the expected largest of 100 samples 10 % below its margin, because the largest of one draw
# scatters by about 15 % around it. A candidate at the margin would pass 0.8 mV in about half of the
# sign-off runs, and with the allowance in about one in five. The sizing chosen without it (26 um
# pair) measured 0.94 mV over 100 samples against 0.87 mV expected.
SHIFT_ALLOWANCE = 0.9
NOISE_MARGIN = 0.8
TDEC_AIM_NS = 3.4
SHIFT_SAMPLES = (40, 100)

# Latch at the cold slow corner, where it can stall near its trip point. An input 0.01 mV from the
# trip point must be decided by the offset bench's read, and the time constant from the slope must
# lie within 30 % of a fit from the symmetric point.
COLD_CORNER = "ss_cold"
SIGNOFF = gmid.ROOT / "signoff" / "sar_core.toml"
DECIDE_LIMIT_NS = predict.READ_NS - predict.EDGE_NS
LATCH_CHECK_LIMIT = 0.30

# Transient noise source
NOISE_STEP = 50e-12
NOISE_CHECK_LIMIT = 0.10
NOISE_RECORD_NS = 4000
NOISE_SEED = 1


@dataclass
class Candidate:
    knobs: dict
    sizes: dict
    predictions: dict = field(default_factory=dict)


def rounded(width, nf):
    """Total width on a grid of WIDTH_STEP per finger group, never below the kit's finger."""
    step = WIDTH_STEP * nf
    return max(step, round(width / step) * step, 0.42 * nf)


def candidate(tables, tail_w, pair_gm_id, latch_p_w, latch_p_l, vdd, latch_tail_w=LATCH_TAIL_WIDTH):
    """Sizes for one point of the search. The tail current comes from the tail's table, and the pair is
    made wide enough to run at the chosen gm/ID with half of it."""
    nfet = tables["nfet_01v8"]
    tail_current = tail_w * gmid.lookup(nfet, TAIL_L, TAIL_VDS, "id_per_w", ("vgs_v", vdd))
    current_density = gmid.lookup(nfet, PAIR_L, vdd / 2, "id_per_w", ("gm_id", pair_gm_id))
    pair_w = rounded(tail_current / 2 / current_density, PAIR_NF)
    sizes = dict(FIXED)
    sizes |= {"Mtail": (tail_w, TAIL_L, 1),
              "Min1": (pair_w, PAIR_L, PAIR_NF), "Min2": (pair_w, PAIR_L, PAIR_NF),
              "Mmid1": (MID_WIDTH, MID_L, 2), "Mmid2": (MID_WIDTH, MID_L, 2),
              "Mlatp1": (latch_p_w, latch_p_l, 2), "Mlatp2": (latch_p_w, latch_p_l, 2),
              "Mltail": (latch_tail_w, 0.15, 1)}
    knobs = {"tail_w_um": tail_w, "tail_current_ua": tail_current * 1e6, "pair_gm_id": pair_gm_id,
             "pair_w_um": pair_w, "latch_p_w_um": latch_p_w, "latch_p_l_um": latch_p_l, "latch_tail_w_um": latch_tail_w}
    return Candidate(knobs, sizes)


def wiring(path):
    """Capacitor lines of the wiring estimate."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line[:1].upper() == "C"]
    except FileNotFoundError:
        raise InputError(f"{path}: no such wiring estimate") from None
    if not lines:
        raise InputError(f"{path}: no capacitor lines")
    return lines


@dataclass
class Setting:
    library: Path
    corners: dict
    window: dict
    pelgrom: dict
    wiring: list
    work: Path
    jobs: int


def evaluate(setting, items):
    """Predictions of every candidate, all decks of all candidates run together."""
    largest = {count: predict.largest_over(count) for count in SHIFT_SAMPLES}
    runs = []
    tt, slow, cold = setting.corners["tt"], setting.corners["ss_hot"], setting.corners[COLD_CORNER]
    window = "\n".join([f".param cm_low = {setting.window['cm_low']:.6f}", f".param cm_high = {setting.window['cm_high']:.6f}"])
    for index, item in enumerate(items):
        folder = setting.work / f"candidate_{index + 1}"
        for end in ("cm_low", "cm_high"):
            runs.append(predict.Run(f"{index}:{end}", folder / end, predict.sensitivity_deck(
                item.sizes, tt, setting.library, setting.window[end], setting.wiring)))
        for bench, corner in (("tdec", slow), ("noise", tt), ("energy", tt)):
            runs.append(predict.Run(f"{index}:{bench}", folder / bench, predict.bench_deck(
                bench, item.sizes, corner, setting.library, window, setting.wiring)))
        runs.append(predict.Run(f"{index}:latch", folder / "latch", predict.latch_deck(
            item.sizes, cold, setting.library, setting.window, setting.wiring)))
    logs = predict.run_all(runs, setting.jobs)

    for index, item in enumerate(items):
        where = setting.work / f"candidate_{index + 1}"
        low, _ = predict.read_sensitivity(logs[f"{index}:cm_low"], where / "cm_low")
        high, _ = predict.read_sensitivity(logs[f"{index}:cm_high"], where / "cm_high")
        sigma, shift, _ = predict.mismatch_figures(item.sizes, setting.pelgrom, low, high)
        noise_log = logs[f"{index}:noise"]
        t_int = predict.printed(noise_log, "tint_ns", where / "noise") * 1e-9
        gain = predict.printed(noise_log, "first_gain", where / "noise")
        latch = latch_figures(predict.read_latch(logs[f"{index}:latch"], where / "latch"))
        worst = latch[latch["end"]]
        item.predictions = {
            "offset_sigma_mv": sigma * 1e3,
            "shift_rms_mv": shift * 1e3,
            **{f"shift_largest_{count}_mv": shift * 1e3 * largest[count] for count in SHIFT_SAMPLES},
            "noise_mv": predict.printed(noise_log, "vn_mv", where / "noise"),
            "noise_first_mv": predict.printed(noise_log, "vn_first_mv", where / "noise"),
            "noise_clocked_mv": clocked_noise(item.sizes, t_int, gain, setting) * 1e3,
            "integration_ns": t_int * 1e9,
            "first_stage_gain": gain,
            "tdec_ss_hot_ns": predict.printed(logs[f"{index}:tdec"], "tdec_ns", where / "tdec"),
            "energy_tt_fj": predict.printed(logs[f"{index}:energy"], "e_fj", where / "energy"),
            "latch_tau_ss_cold_ns": worst["tau_ns"],
            "decide_10uv_ss_cold_ns": worst["decide_10uv_ns"],
            "latch_ss_cold": latch,
        }
    return items


def latch_figures(ends):
    """Time constant and 0.01 mV decision time at each end of the window, and the end that decides it
    last. An end with an undecided input counts as the slower one."""
    figures = {}
    for end, found in ends.items():
        tau, decide = predict.regeneration(found["decides_ns"])
        figures[end] = {"trip_mv": found["trip_v"] * 1e3,
                        "decides_ns": {f"{offset * 1e3:g}": value for offset, value in found["decides_ns"].items()},
                        "tau_ns": tau, "decide_10uv_ns": decide}
    figures["end"] = max(ends, key=lambda end: math.inf if figures[end]["decide_10uv_ns"] is None
                         else figures[end]["decide_10uv_ns"])
    return figures


def clocked_noise(sizes, t_int, gain, setting):
    """kT/C of the integration nodes over the first stage's gain, differential, for information. The node
    holds the mid-stage gate, by the table's gate capacitance, and fp's wiring from the estimate."""
    table = gmid.load_table("nfet_01v8", "tt")
    vdd = setting.corners["tt"].vdd
    w_mid, l_mid, _ = sizes["Mmid1"]
    capacitance = w_mid * gmid.lookup(table, l_mid, 0.1, "cgg_per_w", ("vgs_v", vdd / 2))
    for line in setting.wiring:
        _name, first, second, value = line.split()[:4]
        if "fp" in (first, second):
            capacitance += float(value)
    temperature = setting.corners["tt"].temp + 273.15
    return math.sqrt(2 * BOLTZMANN * temperature / capacitance) / gain


def decides_in_time(decide_ns):
    """Whether an input 0.01 mV from the trip point is decided by the offset bench's read."""
    return decide_ns is not None and decide_ns <= DECIDE_LIMIT_NS


def misses(item, options):
    """The margins a candidate misses, by name."""
    prediction = item.predictions
    checks = {"sigma": prediction["offset_sigma_mv"] <= SIGMA_MARGIN * options["sigma_os_mv"],
              "shift": prediction["shift_largest_100_mv"] <= SHIFT_ALLOWANCE * SHIFT_MARGIN * options["shift_mv"],
              "noise": prediction["noise_mv"] <= NOISE_MARGIN * options["noise_mv"],
              "latch": decides_in_time(prediction["decide_10uv_ss_cold_ns"])}
    return [name for name, met in checks.items() if not met]


def feasible(item, options):
    return not misses(item, options)


def choose(items, options):
    """The candidate that meets every margin with the lowest energy among those within the decision-time
    aim, else the fastest that meets the margins; None when none meets them."""
    meeting = [item for item in items if feasible(item, options)]
    if not meeting:
        return None
    within = [item for item in meeting if item.predictions["tdec_ss_hot_ns"] <= TDEC_AIM_NS]
    if within:
        return min(within, key=lambda item: (item.predictions["energy_tt_fj"], item.predictions["tdec_ss_hot_ns"]))
    return min(meeting, key=lambda item: (item.predictions["tdec_ss_hot_ns"], item.predictions["energy_tt_fj"]))


def trnoise_source(density):
    """ngspice draws a value of rms NA every NT and interpolates linearly between them, which gives a
    one-sided density of 2 NA^2 NT at low frequency, falling as sinc^4 above."""
    amplitude = math.sqrt(density / (2 * NOISE_STEP))
    return {"density_v2_per_hz": density, "amplitude_v": amplitude, "step_s": NOISE_STEP,
            "trnoise": f"trnoise({amplitude:.6g} {NOISE_STEP:g} 0 0)",
            "trrandom": f"trrandom(2 {NOISE_STEP:g} 0 {amplitude:.6g} 0)"}


def parse_volts(text, option):
    """A limit with its unit: 4m, 0.004 or 4mV are 4 mV; a bare number without a unit is refused."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(m|u)?V?\s*", str(text))
    if not match or (match[2] is None and not str(text).strip().endswith("V")):
        raise InputError(f"{option} = {text!r}: give a voltage with its unit, such as 4m or 4mV")
    value = float(match[1]) * {"m": 1e-3, "u": 1e-6, None: 1.0}[match[2]]
    if not value > 0:
        raise InputError(f"{option} = {text!r}: must be above zero")
    return value * 1e3


def noise_check_deck(sizes, corner, library, level, common_mode, source, wiring_lines):
    """The static case driven by the transient source alone, and its .noise gain from that source."""
    netlist = predict.netlist(sizes, False, wiring_lines)
    stop = NOISE_RECORD_NS * 1e-9
    return f"""* Transient noise source against .noise on the static case, {corner.name}
{predict.header(corner, library, seed=NOISE_SEED)}{netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 {level:.6g}
Vclkb clkb 0 {{vdd}}
Vinn inn 0 {{{common_mode} * vdd}}
Vsource inp inn dc 0 ac 1 {source['trnoise']}
Xdut inp inn clk clkb outp outn vdd vss comparator
.control
noise v(xdut.fp, xdut.fn) vsource dec 50 1k 100g
setplot noise1
let gain_squared = (onoise_spectrum / inoise_spectrum) ^ 2
let interpolated = sin(pi * frequency * {NOISE_STEP:g}) / (pi * frequency * {NOISE_STEP:g})
let weighted = gain_squared * interpolated ^ 4
let points = length(frequency)
let area = 0
let index = 1
while index < points
  let area = area + (weighted[index] + weighted[index - 1]) / 2 * (frequency[index] - frequency[index - 1])
  let index = index + 1
end
let expected_variance = area * {source['density_v2_per_hz']:.6g}
print expected_variance
tran {NOISE_STEP / 2:g} {stop:g} 0 {NOISE_STEP / 2:g}
let output = v(xdut.fp) - v(xdut.fn)
meas tran output_mean avg output from = 20n to = {stop:g}
meas tran output_rms rms output from = 20n to = {stop:g}
let measured_variance = output_rms ^ 2 - output_mean ^ 2
print measured_variance
.endc
.end
"""


def check_noise_source(setting, item, source, noise_log):
    """Run the static case with the source and compare the output variance with .noise's."""
    found = re.search(r"noise: CLK at (\S+) V holds", noise_log)
    if not found:
        raise InputError("the noise bench's log names no CLK level of the static case")
    level = float(found[1])
    tt = setting.corners["tt"]
    deck = noise_check_deck(item.sizes, tt, setting.library, level, setting.window["cm_high"], source, setting.wiring)
    logs = predict.run_all([predict.Run("noise_source", setting.work / "noise_source", deck)], 1)
    text = logs["noise_source"]
    expected = predict.printed(text, "expected_variance", setting.work / "noise_source")
    measured = predict.printed(text, "measured_variance", setting.work / "noise_source")
    if not expected > 0:
        raise InputError(f"{setting.work / 'noise_source'}: .noise gives no output variance")
    return expected, measured, measured / expected - 1


def size_command(args):
    options = {"sigma_os_mv": parse_volts(args.sigma_os, "--sigma-os"), "noise_mv": parse_volts(args.noise, "--noise"),
               "shift_mv": parse_volts(args.shift, "--shift")}
    corners, kit = gmid.read_corners(args.limits)
    named = {corner.name: corner for corner in corners}
    for name in ("tt", "ss_hot"):
        if name not in named:
            raise InputError(f"{args.limits}: no corner {name}")
    named[COLD_CORNER] = cold_corner(SIGNOFF)
    library = gmid.kit_library(kit or "sky130", os.environ.get("PDK_ROOT"))
    window = read_json(args.window, "common-mode trace")
    for key in ("cm_low", "cm_high"):
        if not isinstance(window.get(key), (int, float)) or not 0 < window[key] < 1:
            raise InputError(f"{args.window}: {key} = {window.get(key)!r} is not a fraction of VDD")
    pelgrom = read_json(Path(args.tables) / "pelgrom.json", "Pelgrom file")
    tables = {"nfet_01v8": gmid.load_table("nfet_01v8", "tt", args.tables, args.limits)}
    setting = Setting(library, named, window, pelgrom, wiring(args.wiring), Path(args.work), args.jobs or predict.default_jobs())

    # Build and simulate every point of the search
    items = [candidate(tables, tail, gm_id, latch_p_w, latch_p_l, named["tt"].vdd)
             for tail, gm_id, latch_p_l, latch_p_w in itertools.product(TAIL_WIDTHS, PAIR_GM_ID, LATCH_P_LENGTHS, LATCH_P_WIDTHS)]
    print(f"cadris size: {len(items)} candidates, {setting.jobs} ngspice runs at a time", flush=True)
    evaluate(setting, items)
    print(attempts_table(items, options))

    chosen = choose(items, options)
    if chosen is None:
        raise InputError("no candidate meets the offset, shift, noise and latch margins; nothing was written")
    number = items.index(chosen) + 1
    print(f"cadris size: candidate {number} chosen", flush=True)

    # Check the latch's time constant from its symmetric point
    latch_check = check_latch(setting, chosen)
    print(f"cadris size: latch at {COLD_CORNER}, {latch_check['end']}: time constant {latch_check['tau_slope_ns']:.3f} ns "
          f"from the slope, {latch_check['tau_symmetric_ns']:.3f} ns from the symmetric point "
          f"({latch_check['difference']:+.1%}, limit {LATCH_CHECK_LIMIT:.0%}); 0.01 mV decides at "
          f"{latch_check['decide_10uv_direct_ns']:.2f} ns, {latch_check['decide_10uv_predicted_ns']:.2f} ns predicted", flush=True)
    if abs(latch_check["difference"]) > LATCH_CHECK_LIMIT:
        raise InputError(f"the latch's time constant at {COLD_CORNER} differs from the symmetric-point fit by "
                         f"{latch_check['difference']:+.1%}; nothing was written")

    # Size the transient noise source and prove it against .noise
    t_int = chosen.predictions["integration_ns"] * 1e-9
    band = 1 / (2 * t_int) - 1e3
    source = trnoise_source((chosen.predictions["noise_first_mv"] * 1e-3) ** 2 / band)
    noise_log = (setting.work / f"candidate_{number}" / "noise" / "run.log").read_text(errors="replace")
    expected, measured, error = check_noise_source(setting, chosen, source, noise_log)
    print(f"cadris size: transient source {source['trnoise']}, output variance {measured:.4g} V2 against "
          f".noise's {expected:.4g} V2 ({error:+.1%}, limit {NOISE_CHECK_LIMIT:.0%})")
    if abs(error) > NOISE_CHECK_LIMIT:
        raise InputError(f"the transient noise source differs from .noise by {error:+.1%}; nothing was written")
    source |= {"check": {"expected_variance_v2": expected, "measured_variance_v2": measured, "difference": error}}

    # Write the sizes file
    command = f"cadris size comparator --sigma-os {args.sigma_os} --noise {args.noise} --shift {args.shift}"
    record = {
        "cell": "comparator",
        "source": command,
        "unit": "um",
        "options": options,
        "devices": {name: {"w": chosen.sizes[name][0], "l": chosen.sizes[name][1], "nf": chosen.sizes[name][2]} for name in TOPOLOGY},
        "predictions": chosen.predictions,
        "noise_source": source,
        "latch_check": latch_check,
        "attempts": [{"candidate": index + 1, **item.knobs, **item.predictions, "meets_margins": feasible(item, options),
                      "misses": misses(item, options)} for index, item in enumerate(items)],
    }
    write_atomic(args.out, json.dumps(record, indent=2) + "\n")
    load_sizes(args.out)
    print(f"cadris size: wrote {args.out}")
    return 0


def cold_corner(path):
    """The cold slow corner of the sign-off configuration. Its passives do not enter the schematic decks,
    whose wiring capacitors are fixed."""
    corners, _kit = gmid.read_corners(path)
    return gmid.corner_named(corners, COLD_CORNER, path)


def check_latch(setting, item):
    """The slope's time constant at the slower end against a fit of the latch-node difference growing from
    the symmetric point, with a direct run at 0.01 mV beside the predicted time."""
    latch = item.predictions["latch_ss_cold"]
    end = latch["end"]
    if latch[end]["tau_ns"] is None:
        raise InputError(f"the chosen candidate leaves an input undecided at {COLD_CORNER}, {end}")
    folder = setting.work / "latch_check"
    deck = predict.symmetric_deck(item.sizes, setting.corners[COLD_CORNER], setting.library, end,
                                  setting.window[end], setting.wiring)
    text = predict.run_all([predict.Run("latch_check", folder, deck)], 1)["latch_check"]
    symmetric = predict.read_growth(text, end, folder)
    direct = predict.read_latch(text, folder, (end,), (predict.DECIDE_V,))[end]["decides_ns"][predict.DECIDE_V]
    if direct is None:
        raise InputError(f"{folder}: 0.01 mV above the trip point stays undecided at {COLD_CORNER}, {end}")
    return {"corner": COLD_CORNER, "end": end, "tau_slope_ns": latch[end]["tau_ns"], "tau_symmetric_ns": symmetric,
            "difference": latch[end]["tau_ns"] / symmetric - 1, "limit": LATCH_CHECK_LIMIT,
            "decide_10uv_predicted_ns": latch[end]["decide_10uv_ns"], "decide_10uv_direct_ns": direct}


def attempts_table(items, options):
    lines = ["  #  tail W  tail I  pair W  pair gm/ID  latch P W  latch P L  sigma  shift rms  largest/100  noise  "
             "tdec ss_hot  energy tt  tau ss_cold  0.01 mV ss_cold  margins",
             "     (um)    (uA)    (um)              (um)       (um)       (mV)   (mV)       (mV)         (mV)   "
             "(ns)         (fJ)       (ns)         (ns)"]
    for index, item in enumerate(items):
        knobs, prediction = item.knobs, item.predictions
        tau, decide = prediction["latch_tau_ss_cold_ns"], prediction["decide_10uv_ss_cold_ns"]
        missed = misses(item, options)
        lines.append(f"{index + 1:3d}  {knobs['tail_w_um']:6.2f}  {knobs['tail_current_ua']:6.1f}  {knobs['pair_w_um']:6.1f}  "
                     f"{knobs['pair_gm_id']:10.1f}  {knobs['latch_p_w_um']:9.2f}  {knobs['latch_p_l_um']:9.2f}  "
                     f"{prediction['offset_sigma_mv']:5.2f}  {prediction['shift_rms_mv']:9.3f}  {prediction['shift_largest_100_mv']:11.3f}  "
                     f"{prediction['noise_mv']:5.3f}  {prediction['tdec_ss_hot_ns']:11.2f}  {prediction['energy_tt_fj']:9.0f}  "
                     f"{'undecided' if tau is None else f'{tau:.3f}':>11}  {'undecided' if decide is None else f'{decide:.2f}':>15}  "
                     f"{'missed ' + ', '.join(missed) if missed else 'met'}")
    return "\n".join(lines)
