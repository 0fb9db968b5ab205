"""Settling requirement of a weight set"""

import math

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
