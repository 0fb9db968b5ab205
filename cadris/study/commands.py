"""The weights and settle commands"""

import math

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
    print("\n".join(rule_lines(data)))
    if args.demo:
        print("\n".join(demo_lines(data)))
    return 0


def rule_lines(data):
    """The design rule of review E1 beside the paper's, per step."""
    rule = settle.driver_rule(data)
    available, period = rule["available_ns"], rule["period_ns"]
    lines = ["Design rule (review E1): the move after decision k, C_k = w_k/2, is seen first by decision k+1, which",
             f"  tolerates q(k+1)/2; it must settle to C_k e^(-t/tau) <= q(k+1)/2 - {settle.COMPARATOR_LSB:g} LSB (the comparator's noise and",
             f"  dynamic offset), at least {settle.FLOOR_LSB:g} LSB (*), with t = {available:g} ns of a {period:g} ns clock",
             f"  step  C_k (LSB)  seen by  tolerance (LSB)  allowance (LSB)  t/tau  tau_max at {available:g} ns  older moves (LSB)"]
    for step in rule["steps"]:
        allowance = f"{step['allowance']:g}{'*' if step['floor'] else ' '}"
        tau_max = f"{step['tau_max_ns']:.2f} ns" if math.isfinite(step["tau_max_ns"]) else "any"
        lines.append(f"  {step['step']:4d}  {step['move']:9g}  {step['decision']:7d}  {step['tolerance']:15g}  {allowance:>16s}"
                     f"  {step['n_tau']:5.2f}  {tau_max:>15s}  {step['older_lsb']:17.2f}")
    steps = rule["steps"]
    worst = max(steps, key=lambda step: step["older_lsb"])
    lines.append(f"  the rule needs {rule['largest']:.2f} tau at most (step {rule['largest_step']}, tau_max {rule['tau_max_ns']:.2f} ns), "
                 f"{min(step['n_tau'] for step in steps):.2f} tau at least; "
                 f"the paper's rule {settle.requirement(data)['largest']:.2f} tau at most")
    lines.append("  older moves: what the earlier moves still leave at the decision, of one sign, with every group at its")
    lines.append(f"  own limit: up to {worst['older_lsb']:.2f} LSB (decision {worst['decision']}), taken from the "
                 f"{settle.COMPARATOR_LSB:g} LSB kept for the comparator")
    if worst["older_lsb"] >= settle.COMPARATOR_LSB:
        lines.append(f"  more than the {settle.COMPARATOR_LSB:g} LSB kept for the comparator: the groups before decision "
                     f"{worst['decision']} need to settle beyond their own limit")
    return lines


def demo_lines(data):
    """The behavioural loop's demonstration of the rule on ideal capacitances."""
    demo = settle.demo(data)
    lines = [f"Loop demonstration (ideal capacitances): a fixed threshold error at decision {demo['decision']}, "
             f"tolerance q/2 = {demo['tolerance']:g} LSB",
             "  error (LSB)  inside  edges moved  DNL max (LSB)  INL max (LSB)  missing codes"]
    for row in demo["errors"]:
        lines.append(f"  {row['error']:+11.2f}  {'yes' if row['inside'] else 'no':>6s}  {row['edges_moved']:11d}"
                     f"  {row['dnl_max']:13.3f}  {row['inl_max']:13.3f}  {row['missing']:13d}")
    lines.append(f"First-order settling of every group, {demo['available_ns']:g} ns from a move to the next decision, "
                 f"decisions {demo['period_ns']:g} ns apart unless said")
    lines.append(f"  {'case':50s}  DNL max (LSB)  INL max (LSB)  missing codes")
    for row in demo["settling"]:
        lines.append(f"  {row['case']:50s}  {row['dnl_max']:13.3f}  {row['inl_max']:13.3f}  {row['missing']:13d}")
    return lines
