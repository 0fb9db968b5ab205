"""Trip-point spread over the common-mode levels of the dynamic-offset runs"""

import argparse
import re
import sys
from pathlib import Path

LEVEL_LINE = re.compile(r"^dynoffset: level (\d+) \(fraction (\S+)\), trip point (\S+) V$", re.MULTILINE)
SHIFT_LINE = re.compile(r"^shift_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class CheckError(Exception):
    """The run logs could not be read."""


def read_sample(log):
    """Trip points in mV by level, and the printed shift_mv."""
    text = Path(log).read_text(errors="replace")
    trips = {}
    for level, _fraction, trip in LEVEL_LINE.findall(text):
        try:
            trips[int(level)] = float(trip) * 1e3
        except ValueError:
            raise CheckError(f"{log}: trip point {trip!r} is not a number") from None
    shifts = SHIFT_LINE.findall(text)
    if not trips or len(shifts) != 1:
        raise CheckError(f"{log}: no level trip points or no single shift_mv")
    if sorted(trips) != list(range(1, len(trips) + 1)):
        raise CheckError(f"{log}: levels {sorted(trips)} are not 1 to {len(trips)}")
    try:
        shift = float(shifts[0])
    except ValueError:
        raise CheckError(f"{log}: shift_mv {shifts[0]!r} is not a number") from None
    return trips, shift


def spread(trips):
    """(largest minus smallest over every level, distance between the first and last level)."""
    values = list(trips.values())
    return max(values) - min(values), abs(trips[len(trips)] - trips[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the dynoffset bench's sample runs")
    args = parser.parse_args(argv)
    logs = sorted(Path(args.runs).glob("*_sample_*/run.log"), key=lambda path: int(re.search(r"_sample_(\d+)", str(path))[1]))
    try:
        if not logs:
            raise CheckError(f"{args.runs}: no sample logs")
        rows = []
        for log in logs:
            trips, shift = read_sample(log)
            whole, ends = spread(trips)
            if abs(whole - shift) > 1e-6:
                raise CheckError(f"{log}: shift_mv {shift} differs from the levels' spread {whole:.6f}")
            rows.append((log.parent.name, whole, ends))
    except CheckError as error:
        print(f"level_spread: {error}", file=sys.stderr)
        return 2

    # Print every sample and whether an interior level widened its spread
    print("| sample | spread over every level (mV) | spread between the ends (mV) |")
    print("|---|---|---|")
    for name, whole, ends in rows:
        print(f"| {name} | {whole:.4f} | {ends:.4f} |")
    wider = [name for name, whole, ends in rows if whole > ends + 1e-9]
    largest = max(rows, key=lambda row: row[1])
    print(f"level_spread: {len(rows)} samples, largest spread {largest[1]:.4f} mV ({largest[0]}); "
          f"an interior level widens the spread in {len(wider)} of them{': ' + ', '.join(wider) if wider else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
