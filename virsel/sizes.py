"""Device sizes of a cell, the one source of its netlist and its layout."""

import json
from pathlib import Path

from . import kit

HARD11T = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11")

# fixed by the topology: M5 and M8 are thick-oxide refresh devices
POLARITY = {
    "M1": "n", "M2": "p", "M3": "p", "M4": "n", "M5": "p", "M6": "p",
    "M7": "n", "M8": "n", "M9": "p", "M10": "n", "M11": "n",
}
THICK = {"M5", "M8"}


class SizeError(ValueError):
    """A sizes file that can't be used: the message names the file and the entry."""


def load(path, devices=HARD11T):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizeError(f"{path}: expected an object with a 'devices' table")
    table = data["devices"]
    missing = [name for name in devices if name not in table]
    if missing:
        raise SizeError(f"{path}: missing device(s) {', '.join(missing)}")
    extra = [name for name in table if name not in devices]
    if extra:
        raise SizeError(f"{path}: unknown device(s) {', '.join(extra)}")
    return {name: _entry(path, name, table[name]) for name in devices}


def _entry(path, name, entry):
    where = f"{path}: {name}"
    if not isinstance(entry, dict):
        raise SizeError(f"{where}: expected an object with type, w, l and fingers")
    for key in ("type", "w", "l"):
        if key not in entry:
            raise SizeError(f"{where}: no '{key}'")
    unknown = set(entry) - {"type", "w", "l", "fingers"}
    if unknown:
        raise SizeError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
    try:
        info = kit.device(entry["type"])
        w = kit.parse_um(entry["w"], f"{where} w", need_unit=True)
        l = kit.parse_um(entry["l"], f"{where} l", need_unit=True)
        fingers = entry.get("fingers", 1)
        kit.check_size(entry["type"], w, l, fingers, where)
    except kit.KitError as error:
        raise SizeError(str(error) if str(error).startswith(str(path)) else f"{where}: {error}") from None
    if name in POLARITY and info["type"] != POLARITY[name]:
        raise SizeError(f"{where}: {entry['type']} has the wrong polarity for this position")
    if name in POLARITY and info["thick"] != (name in THICK):
        oxide = "thick" if name in THICK else "thin"
        raise SizeError(f"{where}: this position needs a {oxide}-oxide device, not {entry['type']}")
    return {"type": entry["type"], "w": w, "l": l, "fingers": fingers}
