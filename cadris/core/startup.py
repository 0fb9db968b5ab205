"""Start-up bench"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.core import carry, dacsettle
from cadris.files import InputError, read_text, write_atomic
from cadris.study import convert, decoder
from cadris.study.linearity import header_vdd

DECK = "benches/startup.sp"
RECORD = "startup.json"
CODES = (700, 300, 700)
RAMP_NS = 400.0
CONVERSIONS = 3

MEASURE = re.compile(r"(?m)^\s*(t_sample|t_done|decision\d+|defaults\d+)_(\d+)\s*=\s*(\S+)\s*$")
STEP = re.compile(r"(?m)^\s*step(\d+)\s*=\s*(\S+)\s*$")


class Parser(argparse.ArgumentParser):
    """Reports a bad option in one line, as every other bad input is."""

    def error(self, message):
        raise InputError(message)


# Inputs

def read_codes(values, data):
    codes = []
    top = 2 ** data["bits"] - 1
    for value in values:
        try:
            code = int(value)
        except ValueError:
            raise InputError(f"--codes: {value} is not a whole number") from None
        if not 0 <= code <= top:
            raise InputError(f"--codes: {code} lies outside 0 to {top}")
        codes.append(code)
    if len(codes) != CONVERSIONS:
        raise InputError(f"--codes: {len(codes)} codes given, the bench converts exactly {CONVERSIONS}")
    return codes


def read_ramp(value):
    try:
        ramp = float(value)
    except ValueError:
        raise InputError(f"--ramp-ns: {value} is not a number") from None
    if not math.isfinite(ramp) or ramp <= 0:
        raise InputError(f"--ramp-ns: {value} must be a positive time")
    return ramp


def middle_inputs(data, vref, codes):
    """The input (V) in the middle of each code in the ideal loop, and the loop's code there. The ends of
    the nominal window close codes 0 and 2^N - 1."""
    array = convert.ideal(data, vref=vref)
    half = convert.window(data, vref)
    bounds = np.concatenate([[-half], convert.linearity(array).edges, [half]])
    inputs = [float((bounds[code] + bounds[code + 1]) / 2) for code in codes]
    return inputs, [int(code) for code in convert.codes(array, inputs)]


# Deck

def check_deck(text, data, where):
    """sar_core with the ports of the weights file, the logic of the set, and the lines each run replaces."""
    carry.check_circuit(text, data, where)
    lines = {".param ramp": r"\.param\s+ramp\s*=.*"}
    lines |= {f".param vin{k}": rf"\.param\s+vin{k}\s*=.*" for k in range(1, CONVERSIONS + 1)}
    carry.check_lines(text, lines, where)


def startup_deck(template, header, netlist, inputs, ramp_ns):
    text = re.sub(r"(?mi)^\.include\s+header\.spice$", f".include {Path(header).resolve()}", template)
    text = re.sub(r"(?mi)^\.include\s+cells\.spice$", f".include {Path(netlist).resolve()}", text)
    text = re.sub(r"(?mi)^\.param\s+ramp\s*=.*$", f".param ramp = {ramp_ns:.6g}n", text)
    for k, vin in enumerate(inputs, 1):
        text = re.sub(rf"(?mi)^\.param\s+vin{k}\s*=.*$", f".param vin{k} = {vin:.9e}", text)
    return text


# Run and read

def run(folder, deck):
    """ngspice on the deck in folder with one thread; the log's text and the seconds it took."""
    for name in ("run.log", "run.err"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(carry.SPICEINIT)
    (folder / "run.sp").write_text(deck)

    # Keep the warnings apart, so they cannot break into a printed value
    began = clock.monotonic()
    with open(folder / "run.log", "w") as out, open(folder / "run.err", "w") as err:
        done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL)
    seconds = clock.monotonic() - began
    text = (folder / "run.log").read_text(errors="replace")
    warnings = (folder / "run.err").read_text(errors="replace")
    stopped = carry.STOPPED.search(text + warnings)
    if done.returncode != 0 or stopped:
        raise InputError(f"{folder / 'run.sp'}: ngspice stopped ({stopped.group(0).strip() if stopped else f'exit {done.returncode}'}); "
                         f"see {folder / 'run.log'} and {folder / 'run.err'}")
    return text, warnings, seconds


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {name} = {text} is not a number")
    return value


def read_conversions(text, data, vdd, where):
    """Per conversion: decisions, count of defaults, and the times of the SAMPLE fall and DONE rise (s)."""
    found = {}
    for name, index, value in MEASURE.findall(text):
        found.setdefault(int(index), {})[name.lower()] = value
    rises = 0
    while "t_done" in found.get(rises + 1, {}):
        rises += 1
    if rises < CONVERSIONS:
        raise InputError(f"{where}: DONE rose {rises} times, not {CONVERSIONS}, so conversion {rises + 1} gave no code")
    conversions = []
    for k in range(1, CONVERSIONS + 1):
        values = found[k]
        lines = "".join(f"{name} = {value}\n" for name, value in values.items())
        decisions, defaults = carry.read_measures(lines, data, vdd, f"{where} (conversion {k})")
        if "t_sample" not in values:
            raise InputError(f"{where}: SAMPLE did not fall before conversion {k}")
        conversions.append({"decisions": decisions, "defaults": defaults,
                            "sample_s": number(values["t_sample"], f"t_sample_{k}", where),
                            "done_s": number(values["t_done"], f"t_done_{k}", where)})
    return conversions


def check_steps(text, conversions, where):
    """Every input step must fall while SAMPLE is low, between the SAMPLE fall and DONE of the conversion before."""
    steps = {int(index): number(value, f"step{index}", where) for index, value in STEP.findall(text)}
    for k in range(2, CONVERSIONS + 1):
        if k not in steps:
            raise InputError(f"{where}: the deck printed no step{k}, the time of the input to conversion {k}")
        before = conversions[k - 2]
        if not before["sample_s"] < steps[k] < before["done_s"]:
            raise InputError(f"{where}: the input to conversion {k} steps at {steps[k] * 1e9:.2f} ns, outside SAMPLE low "
                             f"from {before['sample_s'] * 1e9:.2f} ns to {before['done_s'] * 1e9:.2f} ns")
    return steps


# Command

def command_line(args):
    return (f"python -m cadris.core.startup --netlist {args.netlist} --header {args.header} --weights {args.weights} "
            f"--codes {' '.join(args.codes)} --ramp-ns {args.ramp_ns}")


def startup_command(args):
    work = Path(args.work)
    (work / RECORD).unlink(missing_ok=True)

    # Check every input before the run
    data, _ = cdac.read_weights(args.weights)
    codes = read_codes(args.codes, data)
    ramp_ns = read_ramp(args.ramp_ns)
    vdd = header_vdd(args.header)
    dacsettle.check_ports(data, args.netlist, args.weights)
    template = read_text(args.deck, "deck")
    check_deck(template, data, args.deck)
    work.mkdir(parents=True, exist_ok=True)
    carry.compile_logic(args.rtl, work)
    inputs, loop_codes = middle_inputs(data, vdd, codes)
    lsb = vdd / data["total_lsb"]

    # Run the three conversions
    print(f"startup: {args.netlist} with {args.header}; supplies ramp to {vdd:g} V in {ramp_ns:g} ns, then codes "
          f"{', '.join(map(str, codes))} of the loop, at {', '.join(f'{vin * 1e3:+.3f} mV' for vin in inputs)}", flush=True)
    text, warnings, seconds = run(work, startup_deck(template, args.header, args.netlist, inputs, ramp_ns))
    where = work / "run.log"
    conversions = read_conversions(text, data, vdd, where)
    if carry.ERROR.search(text + warnings):
        raise InputError(f"{work / 'run.sp'}: ngspice reported an error; see {where} and {work / 'run.err'}")
    steps = check_steps(text, conversions, where)
    print(f"startup: ngspice took {seconds:.1f} s", flush=True)

    # Decode and compare with the loop
    for k, (conversion, vin, loop_code) in enumerate(zip(conversions, inputs, loop_codes), 1):
        conversion["vin_v"] = vin
        conversion["loop_code"] = loop_code
        conversion["code"] = int(decoder.decode(np.asarray(conversion["decisions"]), data))
        conversion["error"] = conversion["code"] - loop_code
        print(f"startup: conversion {k} at {vin * 1e3:+.3f} mV ({vin / lsb:+.2f} LSB): loop code {loop_code}, "
              f"simulated code {conversion['code']} ({''.join(map(str, conversion['decisions']))}), "
              f"{conversion['defaults']} defaults, SAMPLE fell at {conversion['sample_s'] * 1e9:.2f} ns, "
              f"DONE rose at {conversion['done_s'] * 1e9:.2f} ns")
    code_error = max(abs(conversion["error"]) for conversion in conversions)
    defaults = sum(conversion["defaults"] for conversion in conversions)

    record = {"source": command_line(args), "vref": vdd, "lsb_v": lsb, "ramp_ns": ramp_ns, "seconds": seconds,
              "input_steps_ns": {str(k): value * 1e9 for k, value in sorted(steps.items())},
              "conversions": conversions, "code_error": code_error, "defaults": defaults}
    write_atomic(work / RECORD, json.dumps(record, indent=2) + "\n")
    print(f"code_error = {code_error}")
    print(f"defaults = {defaults}")
    return 0


def main(argv=None):
    parser = Parser(prog="startup", description="three conversions of sar_core with the SAR logic right after the supplies ramp up")
    parser.add_argument("--netlist", required=True, help="netlist with .subckt sar_core ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="models, temperature and .param vdd of the run ($SIGNOFF_HEADER)")
    parser.add_argument("--work", required=True, help="folder for the logic, the deck, its log and the record ($SIGNOFF_DIR)")
    parser.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    parser.add_argument("--codes", nargs="+", default=[str(code) for code in CODES],
                        help=f"the loop's code at the middle of each input (default {' '.join(map(str, CODES))})")
    parser.add_argument("--ramp-ns", default=f"{RAMP_NS:g}", help=f"time of the supply ramp from 0 V (default {RAMP_NS:g})")
    parser.add_argument("--rtl", default=carry.RTL, help="SAR logic, compiled by iverilog into the work folder")
    parser.add_argument("--deck", default=DECK, help="deck of the three conversions")

    def command(argv):
        # Remove a stale record first, even when the rest of the command line is bad
        early = Parser(add_help=False)
        early.add_argument("--work")
        known, _ = early.parse_known_args(argv)
        if known.work:
            (Path(known.work) / RECORD).unlink(missing_ok=True)
        return startup_command(parser.parse_args(argv))

    return dacsettle.run_bench("startup", command, argv)


if __name__ == "__main__":
    sys.exit(main())
