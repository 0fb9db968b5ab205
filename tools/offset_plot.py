"""Histogram of the offset bench's mismatch samples"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_samples(folder):
    """{sample: (vos_mv, cm_shift_mv)} from the sign-off run's logs; a sample without both figures is an error."""
    samples = {}
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        text = log.read_text(errors="replace")
        vos = re.findall(r"(?m)^vos_mv\s*=\s*(\S+)", text)
        shift = re.findall(r"(?m)^cm_shift_mv\s*=\s*(\S+)", text)
        if len(vos) != 1 or len(shift) != 1:
            raise ValueError(f"{log}: no single vos_mv and cm_shift_mv")
        samples[int(re.search(r"_sample_(\d+)", str(log))[1])] = (float(vos[0]), float(shift[0]))
    if not samples:
        raise ValueError(f"{folder}: no sample logs")
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sar_core/spec/offset", help="folder of the offset bench's sample runs")
    parser.add_argument("--out", default="docs/offset_histogram.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.runs)
    except ValueError as error:
        print(f"offset_plot: {error}", file=sys.stderr)
        return 2

    offsets = [vos for vos, _ in samples.values()]
    shifts = [shift for _, shift in samples.values()]
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = (sum((value - mean) ** 2 for value in offsets) / (count - 1)) ** 0.5
    print(f"offset_plot: {count} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, largest shift {max(shifts):.3f} mV")

    # Draw both figures side by side
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.hist(offsets, bins=12, color="#4477aa", edgecolor="white")
    left.axvline(mean, color="black", linewidth=1)
    left.set_xlabel("offset at VDD/2 (mV)")
    left.set_ylabel("samples")
    left.set_title(f"mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    right.hist(shifts, bins=12, color="#ee6677", edgecolor="white")
    right.axvline(1.0, color="black", linestyle="--", linewidth=1)
    right.set_xlabel("|shift| across the common-mode window (mV)")
    right.set_title(f"largest {max(shifts):.2f} mV, limit 1 mV")
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.part.png")
    figure.savefig(temporary, dpi=90)
    temporary.replace(out)
    print(f"offset_plot: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
