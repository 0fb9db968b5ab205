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


def load(path, data):
    """The checked sizes file, for the weights file data: {"drivers": {kind: pair}, "switch": pair,
    "inverters": {name: pair}, "ports": {port: kind}} with pair = {"p": device, "n": device}."""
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
    result["switch"] = _pair(sizes, "switch", f"{path}:")
    inverters = sizes.get("inverters")
    if not isinstance(inverters, dict):
        raise InputError(f"{path}: key 'inverters' is missing or not a table")
    result["inverters"] = {name: _pair(inverters, name, f"{path}: inverters") for name in INVERTERS}
    result["ports"] = kind_of(data)
    return result
