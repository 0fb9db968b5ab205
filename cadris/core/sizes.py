"""Sizes of the drivers, top-plate switches and inverters"""

import math

from cadris.array.cdac import ports as array_ports
from cadris.files import InputError, read_json

MODELS = {"p": "pfet_01v8", "n": "nfet_01v8"}
MIN_FINGER_W = 0.42
MAX_FINGER_W = 5.0
MIN_L = 0.15

# Groups up to this one get a driver size of their own; the later ones share one
OWN_SIZE_GROUPS = 4
INVERTERS = ("sample", "delay", "enable_n", "enable_p")

# Devices of the top-plate switches' bootstrap and the model of each; the PMOS sit in a well on the
# boosted top node of the capacitor
BOOTSTRAP = {"reset": "nfet_01v8", "reset_late": "nfet_01v8", "input": "nfet_01v8", "start": "nfet_01v8", "follow": "nfet_01v8",
             "cascode": "nfet_01v8", "discharge": "nfet_01v8", "charge": "pfet_01v8", "shut": "pfet_01v8",
             "transfer": "pfet_01v8", "keep": "pfet_01v8"}
# Side of the bootstrap capacitor's square (um), the kit's MiM range
CAP_SIDE = (2.0, 30.0)


def driver_kinds(data):
    """{kind: [bottom-plate port, ...]} in port order, from the weights file."""
    kinds = {}
    for number in range(1, len(data["groups"]) + 1):
        if number <= data["split_msbs"]:
            kinds[f"split{number}"] = [f"BPA{number}", f"BPB{number}", f"BNA{number}", f"BNB{number}"]
        elif number <= OWN_SIZE_GROUPS:
            kinds[f"group{number}"] = [f"BP{number}", f"BN{number}"]
        else:
            kinds.setdefault("small", []).extend([f"BP{number}", f"BN{number}"])
    kinds["termination"] = ["BPT", "BNT"]
    return kinds


def bottom_ports(data):
    return [name for name in array_ports(data) if name.startswith("B")]


def kind_of(data):
    """{bottom-plate port: driver kind}."""
    return {port: kind for kind, names in driver_kinds(data).items() for port in names}


def _device(entry, where):
    if not isinstance(entry, dict):
        raise InputError(f"{where} is missing or not a table of w, l and nf")
    for key in ("w", "l", "nf"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{where}.{key} = {value!r} is not a number")
    w, l, nf = float(entry["w"]), float(entry["l"]), entry["nf"]
    if not isinstance(nf, int) or nf < 1:
        raise InputError(f"{where}.nf = {nf!r} is not a whole number of fingers")
    if l < MIN_L:
        raise InputError(f"{where}.l = {l:g} um is below the kit's {MIN_L} um")
    finger = w / nf
    if not MIN_FINGER_W - 1e-9 <= finger <= MAX_FINGER_W + 1e-9:
        raise InputError(f"{where}: finger width {finger:g} um is outside {MIN_FINGER_W} to {MAX_FINGER_W} um")
    if abs(finger * 200 - round(finger * 200)) > 1e-6 or abs(l * 200 - round(l * 200)) > 1e-6:
        raise InputError(f"{where}: finger width {finger:g} um or length {l:g} um is off the 5 nm grid")
    return {"w": w, "l": l, "nf": nf}


def _pair(table, name, where):
    """A cell of one PMOS and one NMOS row with the same finger count, so their strips line up."""
    entry = table.get(name) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise InputError(f"{where}.{name} is missing or not a table of p and n")
    pair = {side: _device(entry.get(side), f"{where}.{name}.{side}") for side in ("p", "n")}
    if pair["p"]["nf"] != pair["n"]["nf"] or pair["p"]["l"] != pair["n"]["l"]:
        raise InputError(f"{where}.{name}: p and n need the same nf and l, because the layout lines their strips up")
    return pair


def _switch(sizes, path):
    """The top-plate switch: one NMOS, its gate lifted by the bootstrap."""
    entry = sizes.get("switch")
    if not isinstance(entry, dict) or set(entry) != {"n"}:
        raise InputError(f"{path}: key 'switch' must be a table with the NMOS 'n' alone")
    return {"n": _device(entry["n"], f"{path}: switch.n")}


def _bootstrap(sizes, path):
    entry = sizes.get("bootstrap")
    if not isinstance(entry, dict):
        raise InputError(f"{path}: key 'bootstrap' is missing or not a table")
    devices = entry.get("devices")
    if not isinstance(devices, dict):
        raise InputError(f"{path}: bootstrap.devices is missing or not a table")
    unknown = sorted(set(devices) - set(BOOTSTRAP))
    if unknown:
        raise InputError(f"{path}: bootstrap.devices.{unknown[0]} is not a device of the bootstrap ({', '.join(BOOTSTRAP)})")
    result = {"devices": {name: _device(devices.get(name), f"{path}: bootstrap.devices.{name}") for name in BOOTSTRAP}}
    cap = entry.get("cap")
    if not isinstance(cap, dict):
        raise InputError(f"{path}: bootstrap.cap is missing or not a table of w and l")
    for key in ("w", "l"):
        value = cap.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not CAP_SIDE[0] <= value <= CAP_SIDE[1]:
            raise InputError(f"{path}: bootstrap.cap.{key} = {value!r} is not a side from {CAP_SIDE[0]:g} to {CAP_SIDE[1]:g} um")
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise InputError(f"{path}: bootstrap.cap.{key} = {value:g} um is off the 10 nm grid")
    result["cap"] = {"w": float(cap["w"]), "l": float(cap["l"])}
    return result


def load(path, data):
    """The checked sizes file, for the weights file data: {"drivers": {kind: pair}, "switch": {"n": device},
    "bootstrap": {"devices": {name: device}, "cap": {"w", "l"}}, "inverters": {name: pair}, "ports": {port: kind}}
    with pair = {"p": device, "n": device}."""
    sizes = read_json(path, "sizes file")
    if not isinstance(sizes, dict):
        raise InputError(f"{path}: not a table")
    if sizes.get("unit") != "um":
        raise InputError(f"{path}: key 'unit' must be \"um\", not {sizes.get('unit')!r}")
    kinds = driver_kinds(data)
    drivers = sizes.get("drivers")
    if not isinstance(drivers, dict):
        raise InputError(f"{path}: key 'drivers' is missing or not a table")
    unknown = sorted(set(drivers) - set(kinds))
    if unknown:
        raise InputError(f"{path}: drivers.{unknown[0]} is not a driver kind of this weight set ({', '.join(kinds)})")
    result = {"drivers": {kind: _pair(drivers, kind, f"{path}: drivers") for kind in kinds}}
    result["switch"] = _switch(sizes, path)
    result["bootstrap"] = _bootstrap(sizes, path)
    inverters = sizes.get("inverters")
    if not isinstance(inverters, dict):
        raise InputError(f"{path}: key 'inverters' is missing or not a table")
    result["inverters"] = {name: _pair(inverters, name, f"{path}: inverters") for name in INVERTERS}
    result["ports"] = kind_of(data)
    return result
