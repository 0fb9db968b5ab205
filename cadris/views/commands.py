"""The view command"""

from pathlib import Path

from cadris.views import lef, symbol

DEFAULT_OUTPUT = {"symbol": "views/sar_core.sym", "lef": "views/sar_core.lef", "model": "views/sar_core.va"}


def view_command(args):
    output = Path(args.output or DEFAULT_OUTPUT[args.kind])
    if args.kind == "symbol":
        return symbol.symbol_command(args.netlist, output)
    if args.kind == "lef":
        lef.write(args.gds, args.netlist, output)
        return 0
    if args.compare:
        from cadris.views import compare

        return compare.compare_command(args, output)
    from cadris.views import model

    return model.model_command(args, output)
