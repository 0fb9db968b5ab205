"""The cadris command"""

import argparse
import sys

from cadris.study import commands as study
from cadris.files import InputError


class Parser(argparse.ArgumentParser):
    """Argument errors as one line, like every other bad input."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="cadris", description="Sizing and array compiler for redundant SAR converters on SKY130.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", parser_class=Parser)

    schematic = commands.add_parser("schematic", help="write a cell's xschem schematic and SPICE netlist from its sizes file")
    schematic.add_argument("cell", choices=["comparator", "sar_core"])
    schematic.add_argument("--sizes", help="sizes file (default: cells/comparator.sizes.json, or cells/drivers.sizes.json for sar_core)")
    schematic.add_argument("--weights", default="build/w10.json", help="weights file of the array (sar_core)")
    schematic.add_argument("--out", default="cells", help="folder for CELL.sch and CELL.spice")

    weights = commands.add_parser("weights", help="derive a non-binary weight set and write its weights file")
    weights.add_argument("--bits", type=int, help="resolution N, 4 to 14")
    weights.add_argument("--split-msbs", type=int, default=2, help="groups switched as split halves, 0 to N - 2")
    weights.add_argument("--binary", action="store_true", help="the binary set of the same resolution")
    weights.add_argument("--paper", action="store_true", help="rebuild the paper's 11-bit set and compare it with the published figures")
    weights.add_argument("-o", "--output", help="weights file to write")

    settle = commands.add_parser("settle", help="settling requirement of each step of a weight set")
    settle.add_argument("weights", help="weights file")
    settle.add_argument("--binary", action="store_true", help="also the binary set of the same resolution")
    settle.add_argument("--demo", action="store_true",
                        help="also show the design rule with the behavioural loop (threshold errors, first-order settling)")

    swing = commands.add_parser("swing", help="trace the top-plate common mode and the switching energy of a weight set")
    swing.add_argument("weights", help="weights file")
    swing.add_argument("-o", "--output", help="result file (default: WEIGHTS with .swing.json)")
    swing.add_argument("--window", help="also write the comparator's common-mode window as a SPICE include")
    swing.add_argument("--parasitic", type=float,
                       help="top-plate parasitic of each side in fF (default: the extracted array's, mean of both sides, with the comparator's gate)")
    swing.add_argument("--parasitic-n", type=float, nargs="?", const=True,
                       help="TOPN's parasitic in fF, where it differs from TOPP's; without a value, each side takes its own extracted figure")
    swing.add_argument("--sizes", default="cells/comparator.sizes.json", help="comparator sizes file for the default parasitic")

    gmid = commands.add_parser("gmid", help="gm/ID tables of the 1.8 V devices at every corner, and their Pelgrom coefficients")
    gmid.add_argument("--device", action="append", help="nfet_01v8 or pfet_01v8, repeatable (default: both)")
    gmid.add_argument("--corner", action="append", help="a corner of the limits file, repeatable (default: every corner)")
    gmid.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the CPUs of the affinity mask)")
    gmid.add_argument("--out", default="data/gmid", help="folder for the tables and pelgrom.json")
    gmid.add_argument("--work", default="build/gmid", help="folder for the ngspice run folders")
    gmid.add_argument("--limits", default="signoff/sar_core.limits.toml", help="specification with the corners")
    gmid.add_argument("--kit", help="kit name (default: the limits file's)")
    gmid.add_argument("--ngspice", default="ngspice", help="ngspice command")

    prove = commands.add_parser("prove", help="compare the sizing tool's predictions with the last sign-off run")
    prove.add_argument("--sizes", default="cells/comparator.sizes.json", help="sizes file with the table predictions")
    prove.add_argument("--report", default="build/signoff/sar_core/report.json", help="sign-off report with spec.offset_sigma")
    prove.add_argument("--values", default="build/signoff/sar_core/spec/values.csv", help="sign-off values with the tt shifts and noise")
    prove.add_argument("--limit", type=float, default=0.30, help="largest difference as a fraction of the measured figure")

    size = commands.add_parser("size", help="size a cell from the gm/ID tables and write its sizes file")
    size.add_argument("cell", choices=["comparator", "drivers"])
    size.add_argument("--sigma-os", default="4m", help="offset sigma limit, such as 4m (V)")
    size.add_argument("--noise", default="0.6m", help="rms input noise limit, such as 0.6m (V)")
    size.add_argument("--shift", default="1m", help="common-mode shift limit, such as 1m (V)")
    size.add_argument("--window", default="build/w10.swing.json", help="common-mode trace from cadris swing")
    size.add_argument("--tables", default="data/gmid", help="folder of the gm/ID tables and pelgrom.json")
    size.add_argument("--wiring", default="data/comparator_wiring.spice", help="wiring capacitance estimate")
    size.add_argument("--limits", default="signoff/sar_core.limits.toml", help="specification with the corners")
    size.add_argument("--work", help="folder for the ngspice run folders (default: build/size, or build/size_drivers)")
    size.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the CPUs of the affinity mask)")
    size.add_argument("--out", help="sizes file to write (default: cells/comparator.sizes.json, or cells/drivers.sizes.json)")
    size.add_argument("--weights", default="build/w10.json", help="drivers: weights file of the array")
    size.add_argument("--caps", default="data/cdac_caps.json", help="drivers: group and top-plate capacitances of the extracted array")
    size.add_argument("--netlist", default="build/extracted/cdac.spice", help="drivers: the extracted array, for the bottom plates' ground capacitance")
    size.add_argument("--corner", default="ss_hot", help="drivers: corner that the time constants are sized at")
    size.add_argument("--samples", type=int, default=40, help="drivers: mismatch pairs of top-plate switches")
    size.add_argument("--config", default="signoff/sar_core.toml", help="drivers: sign-off configuration with the project's own corners (ss_cold)")

    compile_parser = commands.add_parser("compile", help="compile a cell from its weights file: netlist and layout")
    compile_parser.add_argument("cell", choices=["cdac"])
    compile_parser.add_argument("weights", help="weights file")
    compile_parser.add_argument("--centroid", action=argparse.BooleanOptionalAction, default=True,
                                help="common-centroid placement (default); --no-centroid places row by row, for comparison")
    compile_parser.add_argument("--binary", action="store_true", help="the binary set of the same resolution")
    compile_parser.add_argument("--spice", default="cells/cdac.spice", help="netlist to write")
    compile_parser.add_argument("--gds", default="build/gds/cdac.gds", help="layout to write")

    caps = commands.add_parser("caps", help="capacitance of each port of the extracted array to both top plates")
    caps.add_argument("cell", choices=["cdac"])
    caps.add_argument("--netlist", default="build/extracted/cdac.spice", help="extracted netlist (signoff extract)")
    caps.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    caps.add_argument("-o", "--output", default="data/cdac_caps.json", help="result file")
    caps.add_argument("--work", default="build/caps", help="folder for the ngspice run")

    linearity = commands.add_parser("linearity", help="DNL, INL and SNDR of the extracted array through the behavioural loop (a signoff bench)")
    linearity.add_argument("--netlist", required=True, help="extracted netlist of the array ($SIGNOFF_NETLIST)")
    linearity.add_argument("--header", required=True, help="models, temperature, seed and vdd of the run ($SIGNOFF_HEADER)")
    linearity.add_argument("--work", required=True, help="folder for the ngspice run and caps.json ($SIGNOFF_DIR)")
    linearity.add_argument("--weights", default="build/w10.json", help="weights file of the array")

    carry = commands.add_parser("carry", help="DNL at a decision's transition from transistor-level conversions of sar_core (a signoff bench)")
    carry.add_argument("--netlist", help="netlist with .subckt sar_core ($SIGNOFF_NETLIST)")
    carry.add_argument("--header", help="models, temperature and .param vdd of the run ($SIGNOFF_HEADER)")
    carry.add_argument("--work", help="folder for the logic and one folder per conversion ($SIGNOFF_DIR)")
    carry.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    carry.add_argument("--rtl", default="rtl/sar_logic.v", help="SAR logic, compiled by iverilog into the work folder")
    carry.add_argument("--deck", default="benches/carry.sp", help="deck of one conversion")
    carry.add_argument("--decisions", type=int, default=1, help="the transitions of decisions 1 to this (default 1; 3 is the long form)")
    carry.add_argument("--single", action="store_true",
                       help="one conversion on the loop's edge where decision 1 flips, with its code and timing, instead of the search")
    carry.add_argument("--jobs", type=int, help="conversions at a time (default: the CPUs of the affinity mask, at most 3)")
    carry.add_argument("--compare", metavar="RECORD", help="no run: compare a carry.json with the linearity bench at the same codes")
    carry.add_argument("--linearity", metavar="CAPS", help="with --compare: the linearity bench's caps.json")

    track = commands.add_parser("track", help="top plates of sar_core after a full-scale input step between two conversions (a signoff bench)")
    track.add_argument("--netlist", required=True, help="netlist with .subckt sar_core ($SIGNOFF_NETLIST)")
    track.add_argument("--header", required=True, help="models, temperature and .param vdd of the run ($SIGNOFF_HEADER)")
    track.add_argument("--work", required=True, help="folder for the deck, its log and waveforms ($SIGNOFF_DIR)")
    track.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    track.add_argument("--step", type=float, default=0.98, help="each input as a fraction of the nominal window, between 0 and 1")

    check = commands.add_parser("check", help="check a compiled cell's layout against its weights file")
    check.add_argument("cell", choices=["cdac"])
    check.add_argument("gds", help="layout to check")
    check.add_argument("weights", help="weights file that the layout was compiled from")
    check.add_argument("--centroid", action=argparse.BooleanOptionalAction, default=True,
                       help="the placement that the layout was compiled with (default common-centroid)")
    check.add_argument("--binary", action="store_true", help="the layout holds the binary set of the same resolution")
    check.add_argument("--netlist", help="extracted netlist of the layout, whose unit count must equal the layout's")
    check.add_argument("--figures", action="store_true",
                       help="exit 0 once the check has decided, and leave the verdict to the printed figures (for signoff)")

    logic = commands.add_parser("logic", help="write the SAR logic in Verilog for a weights file")
    logic.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    logic.add_argument("-o", "--output", default="rtl/sar_logic.v", help="Verilog file to write")

    datasheet = commands.add_parser("datasheet", help="render the datasheet and its plots from a sign-off run and the study outputs")
    datasheet.add_argument("--values", default="build/signoff/sar_core/spec/values.csv", help="the run's values file")
    datasheet.add_argument("--report", default="build/signoff/sar_core/report.json", help="the run's report")
    datasheet.add_argument("--config", default="signoff/sar_core.toml", help="sign-off configuration with the rows and corners")
    datasheet.add_argument("--weights", default="build/w10.json", help="weights file of the array")
    datasheet.add_argument("--swing", default="build/w10.swing.json", help="common-mode trace from cadris swing")
    datasheet.add_argument("--schematic", default="cells/sar_core.spice", help="netlist with .subckt sar_core")
    datasheet.add_argument("--gds", default="build/gds/sar_core.gds", help="layout of sar_core, for the floorplan")
    datasheet.add_argument("--out", default="docs/datasheet.md", help="datasheet to write; the plots go beside it")
    datasheet.add_argument("--commit", help="commit at which the run was made, where the checkout is at another")

    view = commands.add_parser("view", help="write a view of sar_core: its xschem symbol, its LEF or its Verilog-A model")
    view.add_argument("kind", choices=["symbol", "lef", "model"])
    view.add_argument("--netlist", default="cells/sar_core.spice", help="netlist with .subckt sar_core, for the ports")
    view.add_argument("--gds", default="build/gds/sar_core.gds", help="signed-off layout (lef)")
    view.add_argument("--run", help="sign-off run folder with spec/values.csv, the benches' logs and netlists/ (model)")
    view.add_argument("--commit", help="commit at which that run was made (model)")
    view.add_argument("--compare", action="store_true",
                      help="compare the model file with the run's extracted comparator and carry bench at tt instead of writing it (model)")
    view.add_argument("--caps", default="data/cdac_caps.json", help="capacitances of the extracted array (model)")
    view.add_argument("--sizes", default="cells/drivers.sizes.json", help="drivers' and switches' sizes file (model)")
    view.add_argument("--window", default="benches/cm_window.spice", help="common-mode window (model)")
    view.add_argument("--limits", default="signoff/sar_core.limits.toml", help="specification with the tt corner (model)")
    view.add_argument("--work", default="build/views/model", help="run folder for ngspice and openvaf (model)")
    view.add_argument("-o", "--output", help="file to write (default: views/sar_core.sym, .lef or .va)")

    args = parser.parse_args(argv)
    if args.command is None:
        parser.print_help()
        return 0
    try:
        if args.command == "schematic" and args.cell == "sar_core":
            from cadris.core import netlist as core_netlist
            core_netlist.build(args.sizes or "cells/drivers.sizes.json", args.weights, args.out)
        elif args.command == "schematic":
            from cadris.comparator import schematic as comparator
            comparator.build(args.sizes or "cells/comparator.sizes.json", args.out)
        elif args.command == "weights":
            return study.weights_command(args)
        elif args.command == "settle":
            return study.settle_command(args)
        elif args.command == "swing":
            from cadris.study import swing as swing_module
            return swing_module.swing_command(args)
        elif args.command == "size" and args.cell == "drivers":
            from cadris.core import size as drivers_size
            args.out = args.out or "cells/drivers.sizes.json"
            args.work = args.work or "build/size_drivers"
            return drivers_size.size_command(args)
        elif args.command == "size":
            from cadris.comparator import size as size_module
            args.out = args.out or "cells/comparator.sizes.json"
            args.work = args.work or "build/size"
            return size_module.size_command(args)
        elif args.command == "gmid":
            from cadris.comparator import gmid as gmid_module
            return gmid_module.gmid_command(args)
        elif args.command == "compile":
            from cadris.array import cdac
            return cdac.compile_command(args)
        elif args.command == "caps":
            from cadris.array import caps as arraycaps
            return arraycaps.caps_command(args)
        elif args.command == "linearity":
            from cadris.study import linearity as linearity_module
            return linearity_module.linearity_command(args)
        elif args.command == "carry":
            from cadris.core import carry as carry_module
            return carry_module.carry_command(args)
        elif args.command == "track":
            from cadris.core import track as track_module
            return track_module.track_command(args)
        elif args.command == "check":
            from cadris.array import check as cdac_check
            return cdac_check.check_command(args)
        elif args.command == "logic":
            from cadris.core import logic as sar_logic
            return sar_logic.logic_command(args)
        elif args.command == "datasheet":
            from cadris.views import datasheet as datasheet_view
            return datasheet_view.datasheet_command(args)
        elif args.command == "view":
            from cadris.views import commands as view_commands
            return view_commands.view_command(args)
        elif args.command == "prove":
            from cadris.comparator import proofs
            return proofs.prove_command(args)
    except InputError as error:
        print(f"cadris {args.command}: {error}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        return 1
    except OSError as error:
        print(f"cadris {args.command}: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
