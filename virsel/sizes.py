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

# the 6T peer: access devices M1 (BL to d) and M2 (BLB to db), the d inverter M3 over M4 driven
# from db, and the db inverter M5 over M6 driven from d, all thin oxide
SRAM6T = ("M1", "M2", "M3", "M4", "M5", "M6")
SRAM6T_POLARITY = {"M1": "n", "M2": "n", "M3": "p", "M4": "n", "M5": "p", "M6": "n"}

# devices, polarity of each position and the thick-oxide positions of each cell
CELLS = {
    "hard11t": (HARD11T, POLARITY, THICK),
    "sram6t": (SRAM6T, SRAM6T_POLARITY, set()),
}


class SizeError(ValueError):
    """A sizes file that can't be used: the message names the file and the entry."""


def load(path, cell="hard11t"):
    if cell not in CELLS:
        raise SizeError(f"no cell {cell!r}; the cells are {', '.join(CELLS)}")
    devices, polarity, thick = CELLS[cell]
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizeError(f"{path}: expected an object with a 'devices' table")
    if data.get("cell", cell) != cell:
        raise SizeError(f"{path}: holds the sizes of {data['cell']!r}, not of {cell!r}")
    table = data["devices"]
    missing = [name for name in devices if name not in table]
    if missing:
        raise SizeError(f"{path}: missing device(s) {', '.join(missing)}")
    extra = [name for name in table if name not in devices]
    if extra:
        raise SizeError(f"{path}: unknown device(s) {', '.join(extra)}")
    return {name: _entry(path, name, table[name], polarity, thick) for name in devices}


def _entry(path, name, entry, polarity=POLARITY, thick=THICK):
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
    if name in polarity and info["type"] != polarity[name]:
        raise SizeError(f"{where}: {entry['type']} has the wrong polarity for this position")
    if name in polarity and info["thick"] != (name in thick):
        oxide = "thick" if name in thick else "thin"
        raise SizeError(f"{where}: this position needs a {oxide}-oxide device, not {entry['type']}")
    return {"type": entry["type"], "w": w, "l": l, "fingers": fingers}
