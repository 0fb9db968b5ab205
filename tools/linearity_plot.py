"""Histogram of the linearity bench's mismatch samples"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROWS = {"dnl_mismatch": 0.5, "inl_mismatch": 1.0}


class ValuesError(Exception):
    """The values file could not be read."""


def read_samples(path):
    """{row: {sample: value}} of the mismatch rows; both rows must hold the same samples."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such values file")
    found = {row: {} for row in ROWS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path}: no columns row, where and value")
        for line, record in enumerate(reader, 2):
            if record["row"] not in ROWS:
                continue
            sample = re.fullmatch(r"\S+ sample (\d+)", record["where"] or "")
            if not sample:
                raise ValuesError(f"{path}:{line}: {record['row']} at {record['where']!r} is not a mismatch sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}:{line}: {record['row']} = {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}:{line}: {record['row']} = {record['value']} is not finite")
            found[record["row"]][int(sample[1])] = value
    for row, samples in found.items():
        if len(samples) < 2:
            raise ValuesError(f"{path}: {len(samples)} samples of row {row}")
    if set(found["dnl_mismatch"]) != set(found["inl_mismatch"]):
        raise ValuesError(f"{path}: rows dnl_mismatch and inl_mismatch hold different samples")
    return found


def summary(samples, limit):
    """Count, mean, sigma, largest value with its sample, and the share at or within the limit."""
    values = list(samples.values())
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    sample = max(samples, key=lambda key: (samples[key], -key))
    within = sum(value <= limit for value in values) / count
    return {"count": count, "mean": mean, "sigma": sigma, "largest": samples[sample], "sample": sample, "within": within}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/sar_core.sim.linearity/spec/values.csv",
                        help="values file of a sign-off run or simulation of the linearity bench")
    parser.add_argument("--out", default="docs/linearity_histogram.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        found = read_samples(args.values)
    except ValuesError as error:
        print(f"linearity_plot: {error}", file=sys.stderr)
        return 2

    # Summarise both rows
    figures = {}
    for row, limit in ROWS.items():
        figures[row] = summary(found[row], limit)
        figure = figures[row]
        print(f"linearity_plot: {row}, {figure['count']} samples, mean {figure['mean']:.4f} LSB, sigma {figure['sigma']:.4f} LSB, "
              f"largest {figure['largest']:.4f} LSB (sample {figure['sample']}), {figure['within']:.1%} within {limit:g} LSB")

    # Draw both histograms side by side
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (row, limit), colour, name in zip(axes, ROWS.items(), ("#4477aa", "#ee6677"), ("DNL", "INL")):
        values = list(found[row].values())
        top = max(limit, max(values)) * 1.05
        axis.hist(values, bins=[top * step / 42 for step in range(43)], color=colour, edgecolor="white")
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlim(0, top)
        axis.set_xlabel(f"largest |{name}| of a sample (LSB)")
        axis.set_title(f"largest {figures[row]['largest']:.3f} LSB, limit {limit:g} LSB", fontsize=9)
    axes[0].set_ylabel("samples")
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.part.png")
    figure.savefig(temporary, dpi=90, metadata={"Description": f"drawn by tools/linearity_plot.py from {args.values}"})
    temporary.replace(out)
    print(f"linearity_plot: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
