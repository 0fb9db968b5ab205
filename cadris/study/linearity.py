"""Linearity of the extracted array"""

import dataclasses
import json
import re
from pathlib import Path

import numpy as np

from cadris.array import caps as arraycaps, cdac
from cadris.study import convert
from cadris.files import InputError, read_text, write_atomic

# Coherent sine for SNDR: a prime number of cycles, so every point falls on its own phase
SNDR_POINTS = 4096
SNDR_CYCLES = 1021
SNDR_BACKOFF_DB = 0.5

# The specification's comparator noise limit, drawn at every decision from a fixed seed
NOISE_V = 0.6e-3
NOISE_SEED = 1

CAPS_FILE = "caps.json"


def header_vdd(path):
    """The supply of the run (.param vdd), which is VREF as well."""
    text = read_text(path, "header")
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*\{?\s*([^\s}]+)", text)
    if not found:
        raise InputError(f"{path}: no .param vdd line")
    try:
        value = float(found[-1])
    except ValueError:
        raise InputError(f"{path}: .param vdd = {found[-1]} is not a number") from None
    if not 0 < value < 10:
        raise InputError(f"{path}: .param vdd = {found[-1]} is not a supply voltage")
    return value


def check_ports(data, ports, netlist, weights):
    expected = cdac.ports(data)
    for port in expected:
        if port not in ports:
            raise InputError(f"{netlist}: no port {port}, which {weights} needs")
    for port in ports:
        if port not in expected:
            raise InputError(f"{netlist}: port {port} is not one of {weights}'s")


def side_weights(data, matrix, side, where):
    """{bottom-plate port: own top plate minus other top plate (fF)} of one side, MSB first."""
    own, other = f"TOP{side}", f"TOP{'N' if side == 'P' else 'P'}"
    weights = {}
    for role, _ in cdac.entities(data, side):
        found = matrix.get(role.bottom, {})
        if own not in found or other not in found:
            raise InputError(f"{where}: no capacitance of {role.bottom} ({side} {role.label}) to {own} and {other}")
        weights[role.bottom] = found[own] - found[other]
    return weights


def array_from_caps(data, matrix, where, vref=1.8):
    """The behavioural loop's array: each group weighted by its own-side minus opposite-side capacitance,
    each side scaled by its whole top-plate capacitance, so the parasitic is what the ports leave over."""
    sides = {}
    for side in cdac.SIDES:
        top = f"TOP{side}"
        weights = side_weights(data, matrix, side, where)
        total = matrix.get(top, {}).get(top)
        if total is None:
            raise InputError(f"{where}: no capacitance of {top} to itself")
        switched = sum(weights.values())
        if not total > 0 or not switched > 0:
            raise InputError(f"{where}: {top} has no capacitance to its own bottom plates "
                             f"(top plate {total:g} fF, groups {switched:g} fF)")

        # Pair the halves of each split group
        groups, termination = {}, None
        for role, _ in cdac.entities(data, side):
            if role.kind == "termination":
                termination = weights[role.bottom]
            else:
                groups.setdefault(role.group, []).append(weights[role.bottom])
        entries = [tuple(values) if len(values) == 2 else values[0] for _, values in sorted(groups.items())]
        sides[side] = (entries, termination, total - switched)

    (p, termination_p, parasitic_p), (n, termination_n, parasitic_n) = sides["P"], sides["N"]
    return convert.Array(data, p, n, termination_p, termination_n, parasitic_p, parasitic_n, vref=vref)


def worst(values):
    """Index and value of the largest magnitude; the first of equals."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def sndr(array, points=SNDR_POINTS, cycles=SNDR_CYCLES, backoff_db=SNDR_BACKOFF_DB, noise=NOISE_V, seed=NOISE_SEED):
    """SNDR (dB) of a coherent sine through the loop, with comparator noise at every decision."""
    amplitude = convert.window(array.data, array.vref) * 10 ** (-backoff_db / 20)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    noisy = dataclasses.replace(array, noise=noise, seed=seed)
    codes = convert.codes(noisy, vin).astype(float)

    # One-sided power spectrum; DC is left out
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def measure(netlist, header, work, weights_path):
    """Capacitances, array and figures of one run."""
    data, _ = cdac.read_weights(weights_path)
    vref = header_vdd(header)
    _, ports = arraycaps.read_subckt(netlist)
    check_ports(data, ports, netlist, weights_path)
    _, _, matrix = arraycaps.measure(netlist, work, None, header=header)
    array = array_from_caps(data, matrix, netlist, vref)
    return data, matrix, array, convert.linearity(array)


def linearity_command(args):
    work = Path(args.work)
    (work / CAPS_FILE).unlink(missing_ok=True)
    print(f"cadris linearity: {args.netlist} with {args.header}, .ac at {arraycaps.FREQUENCY_HZ / 1e6:g} MHz, one port at a time")
    data, matrix, array, found = measure(args.netlist, args.header, work, args.weights)

    # Print each side's weights
    for side, groups, termination, parasitic in (("P", array.p, array.termination_p, array.parasitic_p),
                                                  ("N", array.n, array.termination_n, array.parasitic_n)):
        listed = " ".join("/".join(f"{value:.3f}" for value in group) if isinstance(group, tuple) else f"{group:.3f}"
                          for group in groups)
        print(f"  side {side} (fF): groups {listed}, termination {termination:.3f}, parasitic {parasitic:.2f}, "
              f"top plate {matrix[f'TOP{side}'][f'TOP{side}']:.2f}")

    # Pick the worst codes and convert the sine
    dnl_index, dnl = worst(found.dnl)
    inl_index, inl = worst(found.inl)
    ratio = sndr(array)
    missing = " ".join(map(str, found.missing[:8])) + (" ..." if len(found.missing) > 8 else "")
    print(f"cadris linearity: VREF {array.vref:g} V, window +-{convert.window(data, array.vref):.4f} V, "
          f"{len(found.missing)} missing codes{f' ({missing})' if missing else ''}")
    print(f"cadris linearity: largest |DNL| {dnl:+.4f} LSB at code {dnl_index + 1}, largest |INL| {inl:+.4f} LSB at code {inl_index + 1}")
    print(f"cadris linearity: {SNDR_POINTS} points, {SNDR_CYCLES} cycles, {SNDR_BACKOFF_DB:g} dB below the window, "
          f"comparator noise {NOISE_V * 1e3:g} mV rms (seed {NOISE_SEED})")

    # Keep the capacitances for the cross-check and print the figures
    record = {"source": f"cadris linearity --netlist {args.netlist} --header {args.header} --weights {args.weights}",
              "netlist": str(args.netlist), "weights": str(args.weights), "vref": array.vref,
              "frequency_Hz": arraycaps.FREQUENCY_HZ, "caps_fF": matrix,
              "dnl_lsb": abs(dnl), "dnl_code": dnl_index + 1, "inl_lsb": abs(inl), "inl_code": inl_index + 1,
              "missing": found.missing, "sndr_db": ratio}
    write_atomic(work / CAPS_FILE, json.dumps(record, indent=2) + "\n")
    print(f"dnl_lsb = {abs(dnl):.5f}")
    print(f"inl_lsb = {abs(inl):.5f}")
    print(f"sndr_db = {ratio:.3f}")
    return 0
