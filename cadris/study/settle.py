"""Settling requirement of a weight set"""

import math

import numpy as np

from cadris.files import InputError

# The paper's figures (Section III.1), in time constants
PAPER_BINARY = {"largest": 7.62, "synchronous": 76.2}
PAPER_NONBINARY = {"largest": 4.16, "synchronous": 45.8}


def requirement(data):
    """Settling before each decision but the last, in time constants: t_k = ln(w_k / (q_k + 1/2)).
    The step that the DAC takes after decision k must settle into that decision's redundancy."""
    weights, redundancy = data["weights"], data["redundancy"]
    steps = []
    for index in range(len(weights) - 1):
        # A step that fits inside its own redundancy needs no settling, so clamp at zero
        tau = max(0.0, math.log(weights[index] / (redundancy[index] + 0.5)))
        steps.append({"decision": index + 1, "weight": weights[index], "redundancy": redundancy[index], "tau": tau})
    largest = max(steps, key=lambda step: step["tau"])
    return {
        "steps": steps,
        "largest": largest["tau"],
        "largest_decision": largest["decision"],
        "synchronous": (len(weights) - 1) * largest["tau"],
        "asynchronous": sum(step["tau"] for step in steps),
    }


def report(data, title):
    """Lines of the settling table for one weight set."""
    result = requirement(data)
    lines = [f"{title}: {data['bits']}-bit {data.get('kind', 'non-binary')} set, {data['decisions']} decisions"]
    lines.append("  decision  weight (LSB)  redundancy (LSB)  settling (tau)")
    for step in result["steps"]:
        lines.append(f"  {step['decision']:8d}  {step['weight']:12g}  {step['redundancy']:16g}  {step['tau']:14.2f}")
    lines.append(f"  largest {result['largest']:.2f} tau (decision {result['largest_decision']}), "
                 f"synchronous total {result['synchronous']:.1f} tau ({data['decisions'] - 1} cycles), "
                 f"asynchronous total {result['asynchronous']:.1f} tau")
    return lines, result


# The settling rule of the design (review E1): the move after decision k, C_k = w_k / 2 LSB, is seen
# first by decision k+1, which corrects a threshold error of up to q(k+1)/2 and no more
COMPARATOR_LSB = 0.5     # kept for the comparator's noise and dynamic offset
FLOOR_LSB = 0.1          # the allowance where q(k+1)/2 less the comparator's share leaves less
AVAILABLE_NS = 11.0      # of a 16 ns clock, after a decision of at most 4 ns and about 1 ns of logic
PERIOD_NS = 16.0


def driver_rule(data, available_ns=AVAILABLE_NS, period_ns=PERIOD_NS):
    """Per step k = 1 .. M-1: the move C_k (LSB), the tolerance q(k+1)/2 of the decision that sees it
    first, the allowance (tolerance less 0.5 LSB, at least 0.1 LSB), n_tau = ln(C_k / allowance)
    (0 where the move already fits) and tau_max_ns = available_ns / n_tau (inf where n_tau is 0), the
    largest time constant of the group's driver. older_lsb is what the earlier moves still leave at
    decision k+1, all of one sign, when every group settles exactly at its limit and the decisions come
    period_ns apart; rest_lsb adds the step's own rest. The rule leaves that to the 0.5 LSB kept for the
    comparator."""
    weights, redundancy = data["weights"], data["redundancy"]
    for name, value in (("available_ns", available_ns), ("period_ns", period_ns)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{name} = {value!r}: give a positive number of ns")
    if period_ns < available_ns:
        raise InputError(f"period_ns = {period_ns!r} is shorter than the settling time available_ns = {available_ns!r}")
    steps = []
    for index in range(len(weights) - 1):
        move = weights[index] / 2
        tolerance = redundancy[index + 1] / 2
        allowance = max(tolerance - COMPARATOR_LSB, FLOOR_LSB)
        n_tau = max(0.0, math.log(move / allowance))
        steps.append({"step": index + 1, "decision": index + 2, "move": move, "tolerance": tolerance,
                      "allowance": allowance, "floor": tolerance - COMPARATOR_LSB < FLOOR_LSB, "n_tau": n_tau,
                      "tau_max_ns": available_ns / n_tau if n_tau else math.inf})
    older = residue(data, [step["n_tau"] for step in steps], period_ns / available_ns)
    for step in steps:
        step["older_lsb"] = older[step["step"] - 1]
        step["rest_lsb"] = step["move"] * math.exp(-step["n_tau"]) + step["older_lsb"]
    largest = max(steps, key=lambda step: step["n_tau"])
    return {"steps": steps, "available_ns": available_ns, "period_ns": period_ns,
            "largest": largest["n_tau"], "largest_step": largest["step"], "tau_max_ns": largest["tau_max_ns"],
            "older_lsb": max(step["older_lsb"] for step in steps)}


def residue(data, n_tau, period=1.0):
    """For each step k = 1 .. M-1, what the moves before step k still leave at decision k+1 (LSB), all of
    one sign (the worst case): sum over j < k of C_j e^(-n_j (1 + (k - j) period)), with n_j = t / tau_j
    and period the decision period in units of t. Step k's own rest, C_k e^(-n_k), is not included."""
    weights = data["weights"]
    moves = [weight / 2 for weight in weights[:-1]]
    return [sum(moves[j] * math.exp(-n_tau[j] * (1 + (k - j) * period)) for j in range(k)) for k in range(len(moves))]


def demo(data, decision=2, beside=(-0.25, 0.25, 1.0), available_ns=AVAILABLE_NS, period_ns=PERIOD_NS):
    """The rule shown with the behavioural loop on ideal capacitances of the set. Threshold errors of
    q/2 plus each of beside (LSB), of both signs, at one decision; then first-order settling of every group at the
    paper rule's largest figure, at the new rule's largest, at each group's own limit, and at each
    group's own limit with the rest decaying only t/tau per later decision (pessimistic)."""
    from cadris.study import convert

    decisions = data["decisions"]
    if isinstance(decision, bool) or not isinstance(decision, int) or not 1 <= decision <= decisions:
        raise InputError(f"decision {decision!r} does not exist; the set has decisions 1 to {decisions}")
    clean = convert.linearity(convert.ideal(data))
    tolerance = data["redundancy"][decision - 1] / 2
    errors = []
    for sign in (1, -1):
        for error in (tolerance + offset for offset in beside):
            result = convert.linearity(convert.ideal(data, errors={decision: sign * error}))
            moved = int(np.count_nonzero(np.abs(result.edges - clean.edges) > 1e-6 * clean.lsb))
            errors.append({"error": sign * error, "inside": error <= tolerance, "dnl_max": result.dnl_max,
                           "inl_max": result.inl_max, "missing": len(result.missing), "edges_moved": moved})

    rule = driver_rule(data, available_ns, period_ns)
    period = period_ns / available_ns
    own = [step["n_tau"] or math.inf for step in rule["steps"]]
    paper = requirement(data)["largest"]
    cases = [(f"paper's rule, {paper:.2f} tau for every group", paper, period),
             (f"new rule, {rule['largest']:.2f} tau for every group", rule["largest"], period),
             ("new rule, every group at its own limit", own, period),
             ("the same, rest decaying only t/tau per decision", own, 1.0)]
    settling = []
    for name, n_tau, case_period in cases:
        result = convert.linearity(convert.ideal(data, n_tau=n_tau, period=case_period))
        settling.append({"case": name, "n_tau": n_tau, "period": case_period, "dnl_max": result.dnl_max,
                         "inl_max": result.inl_max, "missing": len(result.missing)})
    return {"decision": decision, "tolerance": tolerance, "errors": errors, "settling": settling,
            "available_ns": available_ns, "period_ns": period_ns}


def check_taus(data, tau_ns, available_ns=AVAILABLE_NS, period_ns=PERIOD_NS):
    """Time constants of the groups (ns, one per group k = 1 .. M-1, or one for all) against the rule:
    per step, n_tau = available_ns / tau, the step's own rest C_k e^(-n_tau) beside its allowance (ok when
    within), the older moves' rest at the same decision (of one sign, decisions period_ns apart) and
    the total rest beside the decision's tolerance."""
    rule = driver_rule(data, available_ns, period_ns)
    steps = rule["steps"]
    taus = [tau_ns] * len(steps) if isinstance(tau_ns, (int, float)) and not isinstance(tau_ns, bool) else tau_ns
    if not isinstance(taus, (list, tuple)) or len(taus) != len(steps):
        raise InputError(f"tau_ns = {tau_ns!r}: give one time constant, or one per group ({len(steps)})")
    for index, tau in enumerate(taus):
        if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not math.isfinite(tau) or tau <= 0:
            raise InputError(f"tau_ns of group {index + 1} is {tau!r}: give a positive number of ns")
    n_tau = [available_ns / tau for tau in taus]
    older = residue(data, n_tau, period_ns / available_ns)
    result = []
    for step, tau, n, rest in zip(steps, taus, n_tau, older):
        own = step["move"] * math.exp(-n)
        result.append({"step": step["step"], "decision": step["decision"], "tau_ns": tau, "tau_max_ns": step["tau_max_ns"],
                       "n_tau": n, "own_lsb": own, "allowance": step["allowance"], "ok": own <= step["allowance"],
                       "older_lsb": rest, "rest_lsb": own + rest, "tolerance": step["tolerance"]})
    return result
