"""Offset by a slow input ramp, beside the offset bench's bisection"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_MV = 0.1
PERIOD_NS = 8.0
COARSE = (-32.0, 32.0, 64)
FINE_HALF_SPAN_MV = 1.0
FINE_CYCLES = 100


class CheckError(Exception):
    """The check could not reach a result."""


def signoff_sample(folder):
    """Models, cells and vos_mv of one sample of the sign-off run's offset bench.
    Returns (header lines, cells file, vos_mv); anything missing or garbled is an error."""
    folder = Path(folder)
    deck, log, cells = folder / "run.sp", folder / "run.log", folder / "cells.spice"
    for path in (deck, log, cells):
        if not path.is_file():
            raise CheckError(f"{path}: missing (run `signoff run signoff/sar_core.toml` first)")

    # Take the models, seed and temperature: every line after the title up to the cells
    lines = deck.read_text(errors="replace").splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise CheckError(f"{deck}: no line '.include cells.spice' ends the header") from None
    header = lines[1:end]
    if not any(line.startswith(".option seed=") for line in header):
        raise CheckError(f"{deck}: the header sets no seed")

    # Read the sample's own figure
    found = re.findall(r"(?m)^vos_mv\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise CheckError(f"{log}: {len(found)} vos_mv lines, expected one")
    try:
        vos = float(found[0])
    except ValueError:
        raise CheckError(f"{log}: vos_mv = {found[0]!r} is not a number") from None
    return header, cells, vos


def ramp_deck(header, netlist, start_mv, stop_mv, cycles):
    """A deck that ramps the input from start to stop over the given cycles, one decision a cycle."""
    period = PERIOD_NS * 1e-9
    length = cycles * period
    models = "\n".join(header)
    return f"""* Offset by a slow input ramp
{models}
.include {netlist}
.include {ROOT / 'benches' / 'cm_window.spice'}
.param vcm = {{cm_low * vdd}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 0.5n 20p 20p {period / 2:.4e} {period:.4e})
Vclkb clkb 0 pulse({{vdd}} 0 0.5n 20p 20p {period / 2:.4e} {period:.4e})
Vramp vid 0 pwl(0 {start_mv * 1e-3:.6e} {length:.6e} {stop_mv * 1e-3:.6e})
Binp inp 0 v = v(vcmnode) + v(vid) / 2
Binn inn 0 v = v(vcmnode) - v(vid) / 2
Vcm vcmnode 0 {{vcm}}
Xdut inp inn clk clkb outp outn vdd vss comparator
Cloadp outp vss 10f
Cloadn outn vss 10f
.control
tran 10p {length:.6e}
"""


def decisions_text(cycles):
    """Control lines that print, for every cycle, the input and both outputs near the end of CLK high."""
    lines = []
    for cycle in range(cycles):
        at = (0.5 + cycle * PERIOD_NS + PERIOD_NS / 2 - 0.1) * 1e-9
        start = (0.5 + cycle * PERIOD_NS) * 1e-9
        lines.append(f"meas tran vin{cycle} find v(vid) at = {start:.6e}")
        lines.append(f"meas tran vp{cycle} find v(outp) at = {at:.6e}")
        lines.append(f"meas tran vn{cycle} find v(outn) at = {at:.6e}")
    return "\n".join(lines) + "\n.endc\n.end\n"


def read_cycles(text, cycles, vdd=1.8):
    """[(input in mV, +1 or -1)] for each cycle; a cycle without a clear decision is an error."""
    values = dict(re.findall(r"(?m)^(vin\d+|vp\d+|vn\d+)\s*=\s*(\S+)", text))
    result = []
    for cycle in range(cycles):
        try:
            vin, vp, vn = (float(values[f"{name}{cycle}"]) for name in ("vin", "vp", "vn"))
        except (KeyError, ValueError):
            raise CheckError(f"cycle {cycle}: no input or output value in the log") from None
        if vn < vdd / 2 < vp:
            result.append((vin * 1e3, 1))
        elif vp < vdd / 2 < vn:
            result.append((vin * 1e3, -1))
        else:
            raise CheckError(f"cycle {cycle}: no decision (OUTP {vp:.3f} V, OUTN {vn:.3f} V)")
    return result


def flip(cycles):
    """Input midway between the last negative and the first positive decision of a rising ramp."""
    signs = [sign for _, sign in cycles]
    changes = [index for index in range(1, len(signs)) if signs[index] != signs[index - 1]]
    if len(changes) != 1 or signs[0] != -1:
        raise CheckError(f"the decisions change {len(changes)} times along the ramp, starting {signs[:1]}; expected one rise")
    index = changes[0]
    return (cycles[index - 1][0] + cycles[index][0]) / 2


def compare(bisection_mv, ramp_mv, tolerance_mv=TOLERANCE_MV):
    """True when the two trip points agree within the tolerance (to a picovolt, so a difference
    exactly at the tolerance is not lost to rounding)."""
    return abs(bisection_mv - ramp_mv) <= tolerance_mv + 1e-9


def run(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck}: ngspice did not finish in 900 s") from None
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise CheckError(f"{deck}: ngspice failed; see {folder / (name + '.out')}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sample", default="build/signoff/sar_core/spec/offset/tt_sample_1",
                        help="run folder of one sample of the sign-off run's offset bench")
    parser.add_argument("--out", default="build/offset_ramp")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    try:
        header, cells, vos = signoff_sample(args.sample)
        print(f"offset_ramp: sign-off run's {Path(args.sample).name}, bisection trip point {vos:.4f} mV", flush=True)

        print(f"offset_ramp: coarse ramp {COARSE[0]:g} to {COARSE[1]:g} mV in {COARSE[2]} cycles", flush=True)
        out = run(ramp_deck(header, cells.resolve(), *COARSE) + decisions_text(COARSE[2]), folder, "coarse")
        coarse = flip(read_cycles(out, COARSE[2]))

        start, stop = coarse - FINE_HALF_SPAN_MV, coarse + FINE_HALF_SPAN_MV
        print(f"offset_ramp: fine ramp {start:.3f} to {stop:.3f} mV in {FINE_CYCLES} cycles", flush=True)
        out = run(ramp_deck(header, cells.resolve(), start, stop, FINE_CYCLES) + decisions_text(FINE_CYCLES), folder, "fine")
        ramp = flip(read_cycles(out, FINE_CYCLES))
    except CheckError as error:
        print(f"offset_ramp: {error}", file=sys.stderr)
        return 2

    difference = ramp - vos
    agree = compare(vos, ramp)
    print(f"offset_ramp: ramp trip point {ramp:.4f} mV, bisection {vos:.4f} mV, difference {difference:+.4f} mV "
          f"({'within' if agree else 'outside'} {TOLERANCE_MV} mV)")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
