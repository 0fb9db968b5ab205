"""Run times of the array compiler and its extraction"""

import argparse
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPILE_BUDGET_S = 60.0
CADRIS = [sys.executable, "-m", "cadris.cli"]


def run(command, what):
    started = time.perf_counter()
    done = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        raise SystemExit(f"bench_cdac: {what} failed with exit {done.returncode}: {tail[0]}")
    return seconds


def timed(command, what, repeat):
    times = []
    for index in range(repeat):
        times.append(run(command, what))
        print(f"bench_cdac: {what}, run {index + 1} of {repeat}: {times[-1]:.2f} s", flush=True)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeat", type=int, default=3, help="runs of each step (default 3)")
    parser.add_argument("--config", default="signoff/sar_core.toml", help="sign-off configuration for the extraction")
    args = parser.parse_args(argv)
    if args.repeat < 1:
        parser.error("--repeat must be at least 1")
    layout = ROOT / "build" / "gds" / "cdac.gds"
    if not layout.is_file():
        raise SystemExit(f"bench_cdac: {layout.relative_to(ROOT)} is missing; run make build/w10.json cdac first")

    rows = []
    with tempfile.TemporaryDirectory(prefix="bench_cdac_") as folder:
        folder = Path(folder)

        # Write both weight sets
        for bits in (10, 12):
            run(CADRIS + ["weights", "--bits", bits, "--split-msbs", 2, "-o", folder / f"w{bits}.json"], f"weights {bits}-bit")

        # Time the compiler on each set
        for bits in (10, 12):
            what = f"cadris compile cdac, {bits}-bit set"
            command = CADRIS + ["compile", "cdac", folder / f"w{bits}.json", "--centroid",
                                "--spice", folder / f"cdac{bits}.spice", "--gds", folder / f"cdac{bits}.gds"]
            rows.append((what, timed(command, what, args.repeat), COMPILE_BUDGET_S if bits == 12 else None))

        # Time the extraction of the project's 10-bit layout, written aside
        what = "signoff extract cdac, 10-bit array"
        command = ["signoff", "extract", args.config, "cdac", "--to", folder / "extracted"]
        rows.append((what, timed(command, what, args.repeat), None))

    # Print the table
    print()
    print("| step | runs | median (s) | fastest (s) | slowest (s) | budget |")
    print("|---|---|---|---|---|---|")
    over = False
    for what, times, budget in rows:
        median = statistics.median(times)
        verdict = ""
        if budget is not None:
            verdict = f"{budget:g} s, {'met' if median <= budget else 'exceeded'}"
            over |= median > budget
        print(f"| {what} | {len(times)} | {median:.2f} | {min(times):.2f} | {max(times):.2f} | {verdict} |")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
