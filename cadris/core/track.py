"""Track bench"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.core.dacsettle import (CONTROL_EDGE, HIGH, MAX_STEP, PERIOD, TIME_STEP, TOPS, TRACK_LEAD, bench_parser,
                                   check_ports, core_ports, dut_lines, expected, lsb_volts, parse_transfers, plan,
                                   read_waveform, run, run_bench, side_of, start_levels)
from cadris.files import InputError, write_atomic
from cadris.study.linearity import header_vdd

RECORD = "track.json"
STEP = 0.98

# Sequence timing (s), from the first conversion's end state to decision 1 of the second
FIRST_FALL = 2e-9
INPUT_STEP = FIRST_FALL + 1e-9
SECOND_RISE = FIRST_FALL + PERIOD
CLOSE_DELAY = 1.5e-9
CONTROL_STEP = SECOND_RISE + HIGH
SECOND_FALL = SECOND_RISE + 2 * PERIOD
# The comparator runs on its 16 ns clock throughout, as the converter runs it, rising half a period after
# each edge of SAMPLE; the plates are read just before the edge of decision 1
FIRST_EDGE = FIRST_FALL + HIGH
CLOCK_EDGE = 20e-12
DECISION = SECOND_FALL + HIGH
READ = DECISION - 50e-12
CLOSE = SECOND_RISE + CLOSE_DELAY
OPEN = SECOND_FALL - TRACK_LEAD
SWITCH_EDGE = 20e-12
PROBE_LEAD = 50e-12
GRID = 10e-12

# Harness
SOURCE_OHM = 50
VCM_OHM = 50
SWITCH_OHM = 20

SETTLED_LSB = 0.1
REFERENCE_LSB = 2.0

RUNS = ("sequence", "reference")
PROBES = TOPS + ("vcm",)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value}" for time, value in points) + ")"


def edge(at, before, after, width):
    """Two pwl points of a ramp centred on at."""
    return [(at - width / 2, before), (at + width / 2, after)]


def waveform_name(run_name, case, probe):
    return f"{run_name}{case}_{probe}.txt"


# Deck

def deck(data, netlist, header, cases):
    bottoms, controls = core_ports(data)
    start = start_levels(data)
    names = [port.lower() for port in bottoms]
    lines = ["* Top plates of sar_core after a full-scale input step between two conversions",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "* Gear integration, because the trapezoidal rule rings on the stiff driver nodes and the ringing reads as error",
             ".option method=gear",
             ".param ac_mode = 0",
             ".param reference = 0",
             ".param first = 0",
             ".param second = 0"]
    lines += [f".param e_{name} = 0" for name in names]

    # Supplies and clock
    sampling = "{ac_mode > 0.5 ? 0 : vdd}"
    sample = [(0, sampling), (FIRST_FALL, sampling), (FIRST_FALL + CONTROL_EDGE, 0), (SECOND_RISE, 0),
              (SECOND_RISE + CONTROL_EDGE, sampling), (SECOND_FALL, sampling), (SECOND_FALL + CONTROL_EDGE, 0)]
    lines += ["",
              "Vdd vdd 0 {vdd}",
              "Vss vss 0 0",
              "Vref vref 0 {vdd}",
              "Vcm vcm_source 0 {vdd / 2}",
              f"Rvcm vcm_source vcm {VCM_OHM}",
              f"Vsample sample 0 {pwl(sample)}",
              f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {HIGH - CLOCK_EDGE:.4e} {PERIOD:.4e})",
              f"Vclkb clkb 0 pulse({{vdd}} 0 {FIRST_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {HIGH - CLOCK_EDGE:.4e} {PERIOD:.4e})"]

    # Input sources and sampling switches
    held = "{ac_mode > 0.5 ? 0 : 1}"
    track = [(0, held)] + edge(FIRST_FALL - TRACK_LEAD, held, 0, SWITCH_EDGE) + edge(CLOSE, 0, held, SWITCH_EDGE)
    track += edge(OPEN, held, 0, SWITCH_EDGE)
    lines += ["",
              "* The input switches open before SAMPLE falls and close after the drivers are off. ngspice's switch",
              "* reads open in .ac whatever its state, so for .ac a source of the bench holds each bottom plate",
              "* at its start level through an ideal resistor instead.",
              f"Vtrack track 0 {pwl(track)}",
              f".model track_switch sw vt=0.5 vh=0 ron={SWITCH_OHM} roff=1e12"]
    for side, sign in (("p", "+"), ("n", "-")):
        level = f"{{vdd / 2 {sign} (reference > 0.5 ? second : first) / 2}}"
        stepped = f"{{vdd / 2 {sign} second / 2}}"
        points = [(0, level), (INPUT_STEP, level), (INPUT_STEP + CONTROL_EDGE, stepped)]
        lines += [f"Vsource_{side} source_{side} 0 {pwl(points)}",
                  f"Rsource_{side} source_{side} in_{side} {SOURCE_OHM}"]
    for port, name in zip(bottoms, names):
        lines += [f"Sin_{name} in_{side_of(port).lower()} {name} track 0 track_switch",
                  f"Vin_{name} hold_{name} 0 dc {{ac_mode > 0.5 ? {start[port]} * vdd : 0}} ac 0",
                  f"Rhold_{name} hold_{name} {name} {{ac_mode > 0.5 ? 1m : 1e15}}"]

    # Driver controls
    lines += ["", "* Driver controls hold the first conversion's end state, then the start levels (low gives VREF, high VSS)"]
    for port, control, name in zip(bottoms, controls, names):
        final = f"{{{1 - start[port]} * vdd}}"
        initial = f"{{ac_mode > 0.5 ? {1 - start[port]} * vdd : (1 - e_{name}) * vdd}}"
        points = [(0, initial), (CONTROL_STEP, initial), (CONTROL_STEP + CONTROL_EDGE, final)]
        lines.append(f"V{control.lower()} {control.lower()} 0 {pwl(points)}")

    lines += [""] + dut_lines(names, controls)
    for case, (first, second, ends) in enumerate(cases, 1):
        lines += ["",
                  f"* Case {case}",
                  f"alterparam first = {first:.9e}",
                  f"alterparam second = {second:.9e}"]
        for reference, run_name in enumerate(RUNS):
            lines += [f"alterparam reference = {reference}"]
            lines += [f"alterparam e_{port.lower()} = {ends[reference][port]}" for port in bottoms]
            lines += ["reset",
                      f"tran {TIME_STEP:.4e} {READ + 0.1e-9:.4e} 0 {MAX_STEP:.4e}"]
            lines += [f"wrdata {waveform_name(run_name, case, probe)} v({'xdut.' if probe in TOPS else ''}{probe})"
                      for probe in PROBES]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Results

def read_run(folder, run_name, case):
    """Time and the voltage of every probe of one transient, on the simulator's own time points."""
    waves = {}
    time = None
    for probe in PROBES:
        path = folder / waveform_name(run_name, case, probe)
        probe_time, values = read_waveform(path)
        if time is None:
            time = probe_time
        elif probe_time.shape != time.shape or not np.array_equal(probe_time, time):
            raise InputError(f"{path}: time points differ from those of {waveform_name(run_name, case, PROBES[0])}")
        if probe_time[0] > 0 or probe_time[-1] < READ:
            raise InputError(f"{path}: covers {probe_time[0] * 1e9:.2f} ns to {probe_time[-1] * 1e9:.2f} ns, "
                             f"not 0 to the read before decision 1 at {READ * 1e9:g} ns")
        waves[probe] = values
    return time, waves


def settling(sequence, reference, lsb):
    """Time (s) from the input switches closing to the last instant at which the sequence's differential
    value (time, diff) is more than SETTLED_LSB from the reference's, or None when it still is before
    they open."""
    grid = np.arange(CLOSE, OPEN - PROBE_LEAD + GRID / 2, GRID)
    apart = np.abs(np.interp(grid, *sequence) - np.interp(grid, *reference)) / lsb
    beyond = np.nonzero(apart > SETTLED_LSB)[0]
    if beyond.size == 0:
        return 0.0
    last = beyond[-1]
    if last == len(grid) - 1:
        return None

    # Interpolate the crossing between the last grid point beyond the bound and the next
    fraction = (apart[last] - SETTLED_LSB) / (apart[last] - apart[last + 1])
    return grid[last] + fraction * GRID - CLOSE


def measure(data, netlist, header, work, weights, step):
    vref = header_vdd(header)
    check_ports(data, netlist, weights)
    bottoms, _ = core_ports(data)
    cases = []
    for sign in (-1, 1):
        first, _, states, _ = plan(data, vref, sign * step)
        second, _, settled, _ = plan(data, vref, -sign * step)
        cases.append((first, second, (states[-1], settled[-1])))

    # Run the deck
    folder = Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    for case in range(1, len(cases) + 1):
        for run_name in RUNS:
            for probe in PROBES:
                (folder / waveform_name(run_name, case, probe)).unlink(missing_ok=True)
    text, log = run(folder, deck(data, netlist, header, cases), 0)
    transfers = parse_transfers(text, bottoms, log)
    lsb = lsb_volts(data, transfers, vref)
    start = start_levels(data)

    # Judge each case against its own reference
    results = []
    for case, (first, second, _ends) in enumerate(cases, 1):
        time, sequence = read_run(folder, "sequence", case)
        reference_time, reference = read_run(folder, "reference", case)
        sequence_diff = sequence[TOPS[0]] - sequence[TOPS[1]]
        reference_diff = reference[TOPS[0]] - reference[TOPS[1]]
        sequence_read = float(np.interp(READ, time, sequence_diff))
        reference_read = float(np.interp(READ, reference_time, reference_diff))
        ideal = expected(transfers, start, vref, second)
        if abs(reference_read - ideal) > REFERENCE_LSB * lsb:
            raise InputError(f"{folder / waveform_name('reference', case, TOPS[0])}: reference run of case {case} reads "
                             f"{reference_read * 1e3:+.4f} mV at decision 1, the transfers give {ideal * 1e3:+.4f} mV, "
                             f"more than {REFERENCE_LSB:g} LSB apart")

        # Top plates just before the input switches open
        before = OPEN - PROBE_LEAD
        vcm = np.interp(before, time, sequence["vcm"])
        plates = [float(np.interp(before, time, sequence[top]) - vcm) for top in TOPS]
        settled = settling((time, sequence_diff), (reference_time, reference_diff), lsb)
        results.append({"first_mv": first * 1e3, "second_mv": second * 1e3,
                        "sequence_mv": sequence_read * 1e3, "reference_mv": reference_read * 1e3,
                        "expected_mv": ideal * 1e3, "error_lsb": (sequence_read - reference_read) / lsb,
                        "topp_mv": plates[0] * 1e3, "topn_mv": plates[1] * 1e3,
                        "settle_ns": None if settled is None else settled * 1e9})
    return vref, lsb, transfers, results


def track_command(args):
    work = Path(args.work)
    (work / RECORD).unlink(missing_ok=True)
    if not math.isfinite(args.step) or not 0 < args.step < 1:
        raise InputError(f"--step {args.step:g}: the step must be a fraction of the window between 0 and 1")
    data, _ = cdac.read_weights(args.weights)
    print(f"track: {args.netlist} with {args.header}; inputs at -{args.step:g} and +{args.step:g} of the window, "
          f"first SAMPLE fall at {FIRST_FALL * 1e9:g} ns, SAMPLE high from {SECOND_RISE * 1e9:g} ns to "
          f"{SECOND_FALL * 1e9:g} ns, input switches closed from {CLOSE * 1e9:g} ns to {OPEN * 1e9:g} ns, "
          f"CLK rising at {FIRST_EDGE * 1e9:g} ns and every {PERIOD * 1e9:g} ns, decision 1 read {(DECISION - READ) * 1e12:g} ps "
          f"before its edge at {DECISION * 1e9:g} ns")
    vref, lsb, transfers, results = measure(data, args.netlist, args.header, work, args.weights, args.step)
    print(f"track: VREF {vref:g} V, one LSB moves the top plates by {lsb * 1e3:.4f} mV")

    # Print both cases
    for case, result in enumerate(results, 1):
        print(f"track: case {case}, input {result['first_mv']:+.2f} mV then {result['second_mv']:+.2f} mV")
        print(f"  at decision 1: sequence {result['sequence_mv']:+.4f} mV, reference {result['reference_mv']:+.4f} mV "
              f"(transfers {result['expected_mv']:+.4f} mV), error {result['error_lsb']:+.5f} LSB")
        print(f"  top plates from VCM before the input switches open: TOPP {result['topp_mv']:+.4f} mV, "
              f"TOPN {result['topn_mv']:+.4f} mV")
        if result["settle_ns"] is None:
            print(f"  not settled: still more than {SETTLED_LSB:g} LSB from the reference when the input switches open")
        else:
            print(f"  within {SETTLED_LSB:g} LSB of the reference {result['settle_ns']:.3f} ns after the input switches close")
    worst = max(range(len(results)), key=lambda index: abs(results[index]["error_lsb"]))
    print(f"track: worst is case {worst + 1}, input {results[worst]['first_mv']:+.2f} mV then "
          f"{results[worst]['second_mv']:+.2f} mV, error {results[worst]['error_lsb']:+.5f} LSB")

    record = {"source": f"track --netlist {args.netlist} --header {args.header} --weights {args.weights} --step {args.step:g}",
              "vref": vref, "lsb_mv": lsb * 1e3, "transfers": {port: list(values) for port, values in transfers.items()},
              "cases": results, "worst": worst + 1}
    write_atomic(work / RECORD, json.dumps(record, indent=2) + "\n")
    print(f"error_lsb = {abs(results[worst]['error_lsb']):.5f}")
    times = [result["settle_ns"] for result in results]
    if None not in times:
        print(f"settle_ns = {max(times):.5f}")
    return 0


def main(argv=None):
    parser = bench_parser("track", "top plates of sar_core after a full-scale input step between two conversions")
    parser.add_argument("--step", type=float, default=STEP,
                        help=f"each input as a fraction of the nominal window, between 0 and 1 (default {STEP:g})")
    return run_bench("track", track_command, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
