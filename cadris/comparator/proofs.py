"""Proofs of the sizing tool's predictions"""

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cadris.files import InputError, read_json, read_text

SAMPLES = 40
SIGMA_FIGURE = "spec.offset_sigma"
SHIFT_ROW = "cm_shift"
NOISE_ROW = "noise"
COLUMNS = ("row", "where", "value", "unit")


@dataclass
class Proof:
    prediction: str
    measurement: str
    predicted: float
    measured: float
    limit: float

    @property
    def difference(self):
        return (self.predicted - self.measured) / self.measured

    @property
    def passed(self):
        return abs(self.predicted - self.measured) <= self.limit * self.measured


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where} = {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise InputError(f"{where} = {value} is not a positive number")
    return float(value)


def predictions(path):
    data = read_json(path, "sizes file")
    table = data.get("predictions") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise InputError(f"{path}: no table predictions")
    found = {}
    for key in ("offset_sigma_mv", "shift_rms_mv", "noise_mv"):
        if key not in table:
            raise InputError(f"{path}: no prediction {key} in predictions")
        found[key] = positive(table[key], f"{path}: predictions.{key}")
    return found


def measured_sigma(path):
    data = read_json(path, "report")
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise InputError(f"{path}: no section figures")
    if SIGMA_FIGURE not in figures:
        raise InputError(f"{path}: no figure {SIGMA_FIGURE} in figures")
    return positive(figures[SIGMA_FIGURE], f"{path}: figures.{SIGMA_FIGURE}")


def millivolts(record, where):
    label = f"{where}: {record['row']} at {record['where']}"
    if record["unit"] != "mV":
        raise InputError(f"{label} is in {record['unit']!r}, not mV")
    try:
        value = float(record["value"])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{label} = {record['value']!r} is not a number")
    return value


def read_values(path):
    """The 40 shifts at tt by sample number, and the noise figure at tt."""
    path = Path(path)
    text = read_text(path, "values file")

    # Check the header
    rows = csv.reader(io.StringIO(text, newline=""))
    header = next(rows, [])
    for column in COLUMNS:
        if column not in header:
            raise InputError(f"{path}: no column {column} in the header")

    # Collect the tt samples and the noise row
    shifts, noise = {}, []
    for number, fields in enumerate(rows, 2):
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        record = dict(zip(header, fields))
        if record["row"] == SHIFT_ROW and record["where"].startswith("tt sample "):
            label = record["where"].removeprefix("tt sample ")
            if not (label.isascii() and label.isdigit()):
                raise InputError(f"{where}: {SHIFT_ROW} at {record['where']!r} is not a numbered sample")
            sample = int(label)
            if not 1 <= sample <= SAMPLES:
                raise InputError(f"{where}: {SHIFT_ROW} at tt sample {sample} is outside samples 1 to {SAMPLES}")
            if sample in shifts:
                raise InputError(f"{where}: {SHIFT_ROW} at tt sample {sample} is duplicated")
            shifts[sample] = millivolts(record, where)
        elif record["row"] == NOISE_ROW and record["where"] == "tt":
            if noise:
                raise InputError(f"{where}: {NOISE_ROW} at tt is duplicated")
            noise.append(millivolts(record, where))

    # Require every sample and the noise figure
    missing = [sample for sample in range(1, SAMPLES + 1) if sample not in shifts]
    if missing:
        raise InputError(f"{path}: no row {SHIFT_ROW} at tt sample {missing[0]} ({len(missing)} of {SAMPLES} samples missing)")
    if not noise:
        raise InputError(f"{path}: no row {NOISE_ROW} at tt")
    return [shifts[sample] for sample in range(1, SAMPLES + 1)], noise[0]


def prove(sizes, report, values, limit):
    predicted = predictions(sizes)
    sigma = measured_sigma(report)
    shifts, noise = read_values(values)

    # An all-zero shift leaves nothing to compare a relative limit with, so it is refused rather than passed
    rms = math.sqrt(sum(shift * shift for shift in shifts) / len(shifts))
    if rms == 0:
        raise InputError(f"{values}: every {SHIFT_ROW} at tt is 0, so the rms shift can't be proven")
    noise = positive(noise, f"{values}: {NOISE_ROW} at tt")

    return [
        Proof("offset_sigma_mv", SIGMA_FIGURE, predicted["offset_sigma_mv"], sigma, limit),
        Proof("shift_rms_mv", f"rms({SHIFT_ROW} at tt samples 1 to {SAMPLES})", predicted["shift_rms_mv"], rms, limit),
        Proof("noise_mv", f"{NOISE_ROW} at tt", predicted["noise_mv"], noise, limit),
    ]


def prove_command(args):
    if not (math.isfinite(args.limit) and args.limit > 0):
        raise InputError(f"--limit {args.limit} is not a fraction above 0")
    proofs = prove(args.sizes, args.report, args.values, args.limit)

    # Print every proof as a row
    print(f"cadris prove: {args.sizes} against {args.report} and {args.values}")
    print("| figure | predicted (mV) | measured (mV) | difference | limit | result |")
    print("|---|---|---|---|---|---|")
    for proof in proofs:
        print(f"| {proof.prediction} | {proof.predicted:.4f} | {proof.measured:.4f} | {proof.difference * 100:+.2f} % "
              f"| {proof.limit * 100:g} % | {'pass' if proof.passed else 'fail'} |")

    # Report each failure on one line
    failed = [proof for proof in proofs if not proof.passed]
    for proof in failed:
        print(f"cadris prove: {proof.prediction} = {proof.predicted:.4f} mV is {proof.difference * 100:+.2f} % from "
              f"{proof.measurement} = {proof.measured:.4f} mV, beyond {proof.limit * 100:g} %", file=sys.stderr)
    if failed:
        return 1
    print(f"cadris prove: all {len(proofs)} predictions within {args.limit * 100:g} % of the sign-off run")
    return 0
