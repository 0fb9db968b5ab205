"""Top-plate switches and their bootstrap"""

import math
import re
from pathlib import Path

from cadris.array import caps as arraycaps
from cadris.core import netlist as core_netlist
from cadris.core import sizes as core_sizes
from cadris.files import InputError, read_text

LENGTH = 0.15
SWITCH_FINGER_MAX = 5.0
# Magic's device generator, which draws the switch, leaves a via1 sliver on some fingers that are an odd
# number of 50 nm steps wide (3.35 um), so the switch's fingers keep to 100 nm
FINGER_STEP = 0.1

# Bootstrap devices (total width in um, fingers), set by hand and checked by the transient below at every
# corner. When SAMPLE rises, G takes its first charge from the capacitor's top while the bottom is still
# held, so charge is wide to refill the top from VDD and reset_late wide to hold the bottom near VSS
# against the top's fall; a bottom that dipped 0.45 V below VSS put 2.1 V across start at ss_hot. When
# SAMPLE falls, G drags the top down through transfer until shut turns it off, so reset, cascode and
# discharge are wide for a fast opening and transfer is narrow. Shut must lose to start, so it is the
# kit's narrowest. Discharge is narrower than the cascode above it, so the cascode's source stays up
# while G falls from its boosted level and neither device sees more than the supply.
DEVICES = {"reset": (8.0, 4), "reset_late": (8.0, 4), "input": (2.0, 1), "start": (1.0, 1), "follow": (1.0, 1),
           "cascode": (8.0, 2), "discharge": (4.0, 2), "charge": (4.0, 2), "shut": (0.42, 1), "transfer": (1.0, 1),
           "keep": (1.0, 1)}
# Devices whose gate sits on G, besides the switches
GATE_LOADS = ("input", "follow", "charge", "shut")

# The capacitor starts at CAP_RATIO times the capacitance estimated on G and grows until G reaches
# VCM + BOOST_AIM VDD at every corner, because G starts from VSS and takes its charge from the capacitor.
# Below BOOST_SHARE the sizing fails.
CAP_RATIO = 4.0
BOOST_SHARE = 0.8
BOOST_AIM = 0.82
BOOST_SLACK = 0.04
# G's route from the bootstrap across the comparator to both switches, until the extraction tells
GATE_WIRE_FF = 30.0
# The switches must open this long before the NMOS enable turns the first pull-down on
OPEN_GAP_NS = 0.2
# A switch counts as open once G is this far below VCM plus its threshold
OPEN_MARGIN_V = 0.1
# What the stress row allows across any two terminals above the supply
STRESS_V = 0.1

# Timing of the deck (ns): SAMPLE high for two clock periods, the plates kicked after the drivers are off
RISE_NS = 1.0
KICK_NS = 2.5
HIGH_NS = 32.0
EDGE_NS = 0.1
STEP_NS = 0.005
AFTER_NS = 3.0


def device(width, fingers):
    return {"w": width, "l": LENGTH, "nf": fingers}


def switch_for(width):
    """An NMOS of at least this width, fingers at most SWITCH_FINGER_MAX on a 100 nm step."""
    fingers = max(1, math.ceil(width / SWITCH_FINGER_MAX - 1e-9))
    finger = max(core_sizes.MIN_FINGER_W, math.ceil(width / fingers / FINGER_STEP - 1e-9) * FINGER_STEP)
    return {"n": {"w": round(finger * fingers, 4), "l": LENGTH, "nf": fingers}}


def mim_parameters(library, process):
    """The kit's area capacitance (F/um2) and side extension (um) of cap_mim_m3_1 in a library section."""
    text = read_text(library, "model library", errors="replace")
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl", text)
    if not section:
        raise InputError(f"{library}: no section .lib {process}")
    ca, dw_um, _path = arraycaps.cards_mim_parameters(section[1], Path(library).parent, f"{library} section {process}")
    return ca, dw_um


def gate_load_fF(switch, gate_fF_per_um):
    """Capacitance on G (fF): both switches' gates, the bootstrap's own gates on it and the route."""
    widths = 2 * switch["n"]["w"] + sum(DEVICES[name][0] for name in GATE_LOADS)
    return widths * gate_fF_per_um + GATE_WIRE_FF


def grown_cap_fF(cap_fF, corner, gate_v):
    """The capacitance that lifts G to VCM + BOOST_AIM VDD, from a run at cap_fF that lifted it to gate_v.
    G and everything on it start at VSS and share the capacitor's charge, C (VDD + VCM) = (C + C_G) G,
    which gives C_G from the run and then the capacitance for the aim."""
    vdd, middle = corner.vdd, corner.vdd / 2
    if not 0 < gate_v < vdd + middle:
        raise InputError(f"G at {gate_v:g} V at {corner.name} is outside 0 to VDD + VCM")
    load = cap_fF * (vdd + middle - gate_v) / gate_v
    aim = middle + BOOST_AIM * vdd
    return load * aim / (vdd + middle - aim)


def cap_for(load_fF, ca, dw_um, ratio=CAP_RATIO):
    """Side (um) of the square MiM capacitor of ratio times the load, on the 10 nm grid."""
    target = ratio * load_fF * 1e-15
    side = math.sqrt(target / ca) - dw_um
    side = math.ceil(side * 100 - 1e-9) / 100
    if not core_sizes.CAP_SIDE[0] <= side <= core_sizes.CAP_SIDE[1]:
        raise InputError(f"the bootstrap capacitor of {target * 1e15:.0f} fF needs a side of {side:g} um, outside "
                         f"{core_sizes.CAP_SIDE[0]:g} to {core_sizes.CAP_SIDE[1]:g} um")
    return {"w": side, "l": side, "fF": ca * (side + dw_um) ** 2 * 1e15}


def sizes(cap):
    return {"devices": {name: device(*size) for name, size in DEVICES.items()}, "cap": {"w": cap["w"], "l": cap["l"]}}


# Deck

def deck(header, corner, switch, bootstrap, inverters, loads_fF, top_fF, bottom_fF, accuracy_v):
    """Two switches on their top plates, the bootstrap, the sample inverter and the two inverters that make
    the NMOS enable, each on its load less the gates drawn here (loads_fF, by net). SAMPLE is high for two
    periods. The bottom plates of each side jump by VDD 1.5 ns after it rises, up on P and down on N,
    which kicks each top plate away from VCM. Returns the deck, the names that it prints and the node
    pairs whose voltages it reports."""
    fall = RISE_NS + HIGH_NS
    vdd = corner.vdd
    nets = {"S": "s", "SB": "sb", "EN": "en", "VCM": "vcm", "G": "g", "VDD": "vdd", "VSS": "0"}
    lines = [f"* Top-plate switches and their bootstrap at {corner.name}", header.rstrip(),
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd / 2}",
             f"Vs s 0 pwl(0 0 {RISE_NS:g}n 0 {RISE_NS + EDGE_NS:g}n {vdd:g} {fall:g}n {vdd:g} {fall + EDGE_NS:g}n 0)",
             f"Cgate g 0 {GATE_WIRE_FF:g}f"]
    for name, source, node in (("sample", "s", "sb"), ("delay", "sb", "sd"), ("enable_n", "sd", "en")):
        pair = inverters[name]
        lines += [core_netlist.device(f"M{name}_n", "nfet_01v8", node, source, "0", "0", pair["n"]),
                  core_netlist.device(f"M{name}_p", "pfet_01v8", node, source, "vdd", "vdd", pair["p"]),
                  f"C{name} {node} 0 {loads_fF[node]:.6g}f"]
    pairs = {("g", "vcm")}
    lines += core_netlist.bootstrap_devices(bootstrap, lambda terminal: nets.get(terminal, terminal))
    for terminals in core_netlist.BOOTSTRAP_NODES.values():
        drain, gate, source, _bulk = (nets.get(terminal, terminal) for terminal in terminals)
        pairs |= {tuple(sorted(pair)) for pair in ((gate, source), (gate, drain), (drain, source)) if pair[0] != pair[1]}
    for side, sign in (("p", 1), ("n", -1)):
        lines += [core_netlist.device(f"Mswitch_{side}", "nfet_01v8", f"top{side}", "g", "vcm", "0", switch["n"]),
                  f"Ckick_{side} kick{side} top{side} {bottom_fF:.6g}f",
                  f"Cplate_{side} top{side} 0 {top_fF - bottom_fF:.6g}f",
                  f"Vkick_{side} kick{side} 0 pwl(0 0 {KICK_NS:g}n 0 {KICK_NS + EDGE_NS:g}n {sign * vdd:g})"]
    lines.append(".ic v(topp) = {vdd / 2} v(topn) = {vdd / 2}")

    # Read G, the switch's threshold and conductance just before SAMPLE falls, the settling of both
    # plates after the kick, the opening, and the largest voltage across any two terminals
    device = "@m.xmswitch_p.msky130_fd_pr__nfet_01v8"
    middle = vdd / 2
    read = fall - 0.5
    names = ["gate_high", "vth_on", "gds_on", "t_fall", "t_enable", "t_open", "t_settle_p", "t_settle_n"]
    lines += [".control",
              f"save all {device}[vth] {device}[gds]",
              f"tran {STEP_NS:g}n {fall + AFTER_NS:g}n 0 {10 * STEP_NS:g}n",
              f"meas tran gate_high find v(g) at={read:g}n",
              f"meas tran vth_on find {device}[vth] at={read:g}n",
              f"meas tran gds_on find {device}[gds] at={read:g}n",
              f"meas tran t_fall when v(s)={middle:.6g} fall=1",
              f"meas tran t_enable when v(en)={middle:.6g} rise=last",
              f"let below = v(g) - v(vcm) - vth_on + {OPEN_MARGIN_V:g}",
              "meas tran t_open when below=0 fall=last",
              f"let band_p = v(topp) - v(vcm) - {accuracy_v:.6g}",
              f"let band_n = v(vcm) - v(topn) - {accuracy_v:.6g}",
              "meas tran t_settle_p when band_p=0 fall=last",
              "meas tran t_settle_n when band_n=0 fall=last"]
    for index, (a, b) in enumerate(sorted(pairs)):
        first, second = (f"v({node})" if node != "0" else "0" for node in (a, b))
        lines += [f"let across{index} = vecmax(abs({first} - {second}))", f"echo across{index} = $&across{index}"]
        names.append(f"across{index}")
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", names + ["done"], sorted(pairs)


# A plate that never comes back within the band gives no settling time
MAY_FAIL = ("t_settle_p", "t_settle_n")


def judge(corner, values, pairs):
    """Figures of one corner: the boost, the settling after the kick, the opening against the NMOS enable
    and the largest voltage across two terminals above the supply."""
    vdd = corner.vdd
    settled = [values.get(name) for name in MAY_FAIL]
    settle_ns = math.inf if None in settled else max(settled) * 1e9 - KICK_NS
    open_ns = (values["t_open"] - values["t_fall"]) * 1e9
    enable_n_ns = (values["t_enable"] - values["t_fall"]) * 1e9
    across = {pairs[index]: values[f"across{index}"] for index in range(len(pairs))}
    worst = max(across, key=across.get)
    figures = {"corner": corner.name, "vdd": vdd, "gate_v": values["gate_high"],
               "boost_share": (values["gate_high"] - vdd / 2) / vdd, "vth_v": values["vth_on"],
               "r_on_ohm": 1 / values["gds_on"], "settle_ns": settle_ns, "open_ns": open_ns,
               "enable_n_ns": enable_n_ns, "gap_ns": enable_n_ns - open_ns,
               "stress_v": across[worst] - vdd, "stress_pair": list(worst)}
    problems = []
    if figures["boost_share"] < BOOST_SHARE:
        problems.append(f"G reaches VCM + {figures['boost_share']:.3f} VDD, below {BOOST_SHARE:g} VDD")
    if figures["gap_ns"] < OPEN_GAP_NS:
        problems.append(f"the switches open {open_ns:.3f} ns after SAMPLE, {figures['gap_ns']:.3f} ns before the NMOS "
                        f"enable, against {OPEN_GAP_NS:g} ns")
    if figures["stress_v"] > STRESS_V:
        problems.append(f"{worst[0]} to {worst[1]} reaches {across[worst]:.3f} V, {figures['stress_v']:.3f} V above the supply")
    figures["problems"] = problems
    return figures
