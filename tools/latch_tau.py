"""Latch time constant of the extracted comparator at ss_cold"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cadris.comparator import gmid, predict, size  # noqa: E402
from cadris.files import InputError, read_json  # noqa: E402
from cadris.views.model import comparator_cell as subcircuit, window as window_ends  # noqa: E402

LIMIT = 0.30


def compare(measured, predicted, limit=LIMIT):
    """Rows (end, measured ns, predicted ns, difference) and whether every difference is within the limit."""
    rows, within = [], True
    for end in ("cm_low", "cm_high"):
        tau, expected = measured[end]["tau_ns"], predicted.get(end, {}).get("tau_ns")
        if tau is None or not isinstance(expected, (int, float)) or not expected > 0:
            raise InputError(f"no time constant to compare at {end} (measured {tau}, predicted {expected})")
        difference = tau / expected - 1
        within = within and abs(difference) <= limit
        rows.append((end, tau, expected, difference))
    return rows, within


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="extracted netlist with .subckt comparator")
    parser.add_argument("--sizes", default="cells/comparator.sizes.json", help="sizes file with the prediction")
    parser.add_argument("--window", default="benches/cm_window.spice", help="common-mode window")
    parser.add_argument("--config", default="signoff/sar_core.toml", help="sign-off configuration with ss_cold")
    parser.add_argument("--work", default="build/latch_tau", help="run folder")
    args = parser.parse_args(argv)
    try:
        cell = subcircuit(args.netlist)
        predicted = read_json(args.sizes, "sizes file").get("predictions", {}).get("latch_ss_cold")
        if not isinstance(predicted, dict):
            raise InputError(f"{args.sizes}: key 'predictions.latch_ss_cold' is missing")
        corner = size.cold_corner(args.config)
        library = gmid.kit_library("sky130", os.environ.get("PDK_ROOT"))
        deck = predict.latch_deck(None, corner, library, window_ends(args.window), cell=cell)

        # Run the trip-point search and the three inputs at each end
        print(f"latch_tau: {args.netlist} at {corner.name}, one ngspice run in {args.work}", flush=True)
        text = predict.run_all([predict.Run("latch", Path(args.work), deck)], 1)["latch"]
        measured = size.latch_figures(predict.read_latch(text, args.work))
        rows, within = compare(measured, predicted)
    except InputError as error:
        print(f"latch_tau: {error}", file=sys.stderr)
        return 2

    print("end      extracted (ns)  predicted (ns)  difference")
    for end, tau, expected, difference in rows:
        print(f"{end:8s} {tau:14.3f}  {expected:14.3f}  {difference:+10.1%}")
    for end in ("cm_low", "cm_high"):
        print(f"{end}: trip {measured[end]['trip_mv']:.4f} mV, 0.01 mV decides within {measured[end]['decide_10uv_ns']:.2f} ns")
    print(f"latch_tau: {'within' if within else 'beyond'} {LIMIT:.0%}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
