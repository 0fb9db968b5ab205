"""Hold bench"""

import json
import sys
from pathlib import Path

import numpy as np

from cadris.array import cdac
from cadris.core import dacsettle
from cadris.files import InputError, write_atomic
from cadris.study import convert
from cadris.study.linearity import header_vdd

RECORD = "hold.json"
INPUTS = (0.98, -0.98)


def measure(data, netlist, header, work, weights, inputs):
    """Drift of the differential top-plate voltage from decision 1 to the last decision, with every driver
    held at its start level, for each input."""
    vref = header_vdd(header)
    dacsettle.check_ports(data, netlist, weights)
    bottoms, _ = dacsettle.core_ports(data)
    folder = Path(work)
    cases = [(fraction * convert.window(data, vref), []) for fraction in inputs]
    text, log = dacsettle.run(folder, dacsettle.deck(data, netlist, header, cases), len(cases))
    transfers = dacsettle.parse_transfers(text, bottoms, log)
    lsb = dacsettle.lsb_volts(data, transfers, vref)
    first, last = dacsettle.read_time(1), dacsettle.read_time(data["decisions"])
    results = []
    for index, (vin, _steps) in enumerate(cases, 1):
        path = folder / f"conversion{index}.txt"
        time, diff = dacsettle.read_waveform(path)
        if time[-1] < last:
            raise InputError(f"{path}: ends at {time[-1] * 1e9:.2f} ns, before the last decision at {last * 1e9:.2f} ns")
        start, end = (float(np.interp(at, time, diff)) for at in (first, last))
        results.append({"vin": vin, "first_mv": start * 1e3, "last_mv": end * 1e3, "drift_lsb": (end - start) / lsb})
    return vref, lsb, results, (first, last)


def hold_command(args):
    work = Path(args.work)
    (work / RECORD).unlink(missing_ok=True)
    dacsettle.check_inputs(args.inputs)
    data, _ = cdac.read_weights(args.weights)
    vref, lsb, results, (first, last) = measure(data, args.netlist, args.header, work, args.weights, args.inputs)
    print(f"hold: VREF {vref:g} V, one LSB moves the top plates by {lsb * 1e3:.4f} mV; every driver holds its start "
          f"level from SAMPLE's fall, read at decision 1 ({first * 1e9:g} ns) and at the last decision ({last * 1e9:g} ns)")
    for result in results:
        print(f"hold: input {result['vin'] * 1e3:+.2f} mV, top plates {result['first_mv']:+.4f} mV then "
              f"{result['last_mv']:+.4f} mV, drift {result['drift_lsb']:+.5f} LSB")
    worst = max(results, key=lambda result: abs(result["drift_lsb"]))
    record = {"source": f"hold --netlist {args.netlist} --header {args.header} --weights {args.weights}", "vref": vref,
              "lsb_mv": lsb * 1e3, "inputs": results}
    write_atomic(work / RECORD, json.dumps(record, indent=2) + "\n")
    print(f"drift_lsb = {abs(worst['drift_lsb']):.5f}")
    return 0


def main(argv=None):
    parser = dacsettle.bench_parser("hold", "drift of sar_core's floating top plates while every driver holds its start level")
    parser.add_argument("--inputs", type=float, nargs="+", default=list(INPUTS),
                        help=f"inputs as fractions of the nominal window (default: {' '.join(map(str, INPUTS))})")
    return dacsettle.run_bench("hold", hold_command, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
