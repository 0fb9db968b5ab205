"""The weights and settle commands"""

from cadris.study import settle, weights as weightset
from cadris.files import InputError


def weights_command(args):
    if args.paper:
        data, rebuilt = weightset.paper()
        print("cadris weights --paper: the paper's 11-bit set, units of 8 LSB, the last three decisions on fractional units")
        for line in weightset.summary(data):
            print(line)
        print(f"  {'figure':34s} {'rebuilt':>8s} {'published':>10s}")
        differs = []
        for name, published in weightset.PAPER_PUBLISHED.items():
            value = rebuilt[name]
            print(f"  {name:34s} {value:>8g} {published:>10g}{'' if value == published else '   differs'}")
            if value != published:
                differs.append(name)
        if args.output:
            weightset.save(data, args.output)
            print(f"cadris weights: wrote {args.output}")
        if differs:
            print(f"cadris weights: the rebuilt set differs from the paper in {', '.join(differs)}")
            return 1
        return 0

    if args.bits is None:
        raise InputError("--bits is required (or --paper)")
    if not args.output:
        raise InputError("-o FILE is required")
    command = f"cadris weights --bits {args.bits} --split-msbs {args.split_msbs}{' --binary' if args.binary else ''}"
    data = weightset.weight_set(args.bits, args.split_msbs, binary_set=args.binary, command=command)
    weightset.save(data, args.output)
    for line in weightset.summary(data):
        print(line)
    print(f"cadris weights: wrote {args.output}")
    return 0


def settle_command(args):
    data = weightset.load(args.weights)
    lines, result = settle.report(data, args.weights)
    print("\n".join(lines))
    binary = None
    if args.binary:
        binary = weightset.weight_set(data["bits"], 0, binary_set=True)
        lines, binary = settle.report(binary, "binary")
        print("\n".join(lines))
    if data.get("source") == "cadris weights --paper":
        print("Beside the paper's figures (Section III.1); compared, not pass marks:")
        rows = [("non-binary largest", result["largest"], settle.PAPER_NONBINARY["largest"]),
                ("non-binary synchronous total", result["synchronous"], settle.PAPER_NONBINARY["synchronous"])]
        if binary:
            rows += [("binary largest", binary["largest"], settle.PAPER_BINARY["largest"]),
                     ("binary synchronous total", binary["synchronous"], settle.PAPER_BINARY["synchronous"])]
        for name, value, published in rows:
            print(f"  {name:30s} rebuilt {value:6.2f} tau, published {published:6.2f} tau, difference {value - published:+.2f} tau")
        print("  The published totals are the rounded largest step times the cycle count (4.16 x 11 and 7.62 x 10),")
        print("  so the rebuilt totals, from the unrounded steps, differ from them by that rounding only.")
    return 0
