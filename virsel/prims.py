"""Layout primitives over the SG13G2 SG13_dev PCells."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

try:
    import pya as db  # inside klayout -zz -r
except ImportError:
    import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "prBoundary": (189, 4),
}

# contact and via geometry in um
CONT = 0.16
VIA = 0.19
PAD = 0.29  # metal around a via, 0.05 on two opposite sides
POLY_PAD = 0.30
MIN_AREA = 0.144  # Metal2 and above


def kit_klayout():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"


def library():
    """The SG13_dev PCell library, loaded once in either KLayout or Python."""
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    tech = kit_klayout()
    if not tech.is_dir():
        raise kit.KitError(f"no SG13G2 KLayout folder at {tech} (is PDK_ROOT set?)")
    for folder in (tech / "python", tech / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    if not db.Technology.has_technology("sg13g2"):
        db.Technology.create_technology("sg13g2").load(str(tech / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise kit.KitError("the SG13_dev PCell library did not load")
    return lib


def _dbu(value):
    return int(round(value / DBU))


@dataclass
class Device:
    """One placed transistor (or a multi-finger PCell) and where its parts lie, in um."""

    model: str
    w: float
    l: float
    ng: int
    x: float
    y: float
    mirror: bool = False
    gates: list = field(default_factory=list)  # (x1, x2) per finger
    sd: list = field(default_factory=list)  # contact column centres, left to right
    y1: float = 0.0
    y2: float = 0.0

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


class Canvas:
    """A top cell drawn in um, with its ports."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self.devices = []
        self._pcells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(_dbu(min(x1, x2)), _dbu(min(y1, y2)), _dbu(max(x1, x2)), _dbu(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def square(self, layer, xc, yc, size, height=None):
        height = size if height is None else height
        return self.rect(layer, xc - size / 2, yc - height / 2, xc + size / 2, yc + height / 2)

    def pcell(self, model, w, l, ng=1):
        info = kit.device(model)
        key = (model, w, l, ng)
        if key not in self._pcells:
            params = {"model": model, "w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
            lib = library()
            declaration = lib.layout().pcell_declaration(info["pcell"])
            values = {p.name: p.default for p in declaration.get_parameters()}
            values.update(params)
            cell = self.layout.create_cell(info["pcell"], "SG13_dev", values)
            if cell is None:
                raise kit.KitError(f"the SG13_dev PCell {info['pcell']} could not be made")
            self._pcells[key] = cell
        return self._pcells[key]

    def device(self, model, w, l, ng, x, y, mirror=False):
        """Place a PCell with its active area's lower-left corner at (x, y)."""
        kit.check_size(model, w, l, ng)
        cell = self.pcell(model, w, l, ng)
        finger = round(w / ng, 6)
        activ = 2 * 0.34 + ng * l + (ng - 1) * 0.38
        if mirror:
            transform = db.Trans(db.Trans.M90, _dbu(x + activ), _dbu(y))
        else:
            transform = db.Trans(_dbu(x), _dbu(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), transform))
        placed = Device(model, w, l, ng, x, y, mirror)
        placed.y1, placed.y2 = y, y + finger
        for index in range(ng + 1):
            placed.sd.append(round(x + 0.15 + index * (l + 0.38), 6))
        for index in range(ng):
            start = x + 0.34 + index * (l + 0.38)
            placed.gates.append((round(start, 6), round(start + l, 6)))
        placed.activ = (x, x + activ)
        self.devices.append(placed)
        return placed

    def gate_contact(self, gate, yc, xc=None, metal=(PAD, 0.21)):
        """A poly pad with one contact at height yc on a gate (x1, x2), joined to the gate."""
        x1, x2 = gate
        xc = (x1 + x2) / 2 if xc is None else xc
        self.square("GatPoly", xc, yc, POLY_PAD)
        self.square("Cont", xc, yc, CONT)
        self.square("Metal1", xc, yc, metal[0], metal[1])
        return xc, yc

    def poly(self, x1, y1, x2, y2):
        self.rect("GatPoly", x1, y1, x2, y2)

    def via1(self, xc, yc, m1=(PAD, 0.21), m2=(PAD, 0.21)):
        self.square("Via1", xc, yc, VIA)
        self.square("Metal1", xc, yc, *m1)
        self.square("Metal2", xc, yc, *m2)

    def via2(self, xc, yc, m2=(PAD, 0.21), m3=(0.21, PAD)):
        self.square("Via2", xc, yc, VIA)
        self.square("Metal2", xc, yc, *m2)
        self.square("Metal3", xc, yc, *m3)

    def stack13(self, xc, yc, m2=(PAD, 0.5)):
        """Metal1 to Metal3 on one spot; the lone Metal2 pad is sized for its least area."""
        self.via1(xc, yc, m2=m2)
        self.via2(xc, yc, m2=m2)

    def port(self, name, layer, x1, y1, x2, y2):
        """A pin shape and its label on the metal of a port, in the top cell."""
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(_dbu((x1 + x2) / 2), _dbu((y1 + y2) / 2)))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(text)
        self.ports[name] = (layer, (x1, y1, x2, y2))

    def label(self, name, layer, x, y):
        """A label on an inner net, for probes."""
        text = db.Text(name, db.Trans(_dbu(x), _dbu(y)))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(text)

    def boundary(self, x1, y1, x2, y2):
        self.rect("prBoundary", x1, y1, x2, y2)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


class Prim:
    """A drawn primitive with its ports and the SPICE netlist of its devices."""

    def __init__(self, canvas, pins, rows):
        self.canvas = canvas
        self.name = canvas.name
        self.pins = list(pins)
        self.rows = list(rows)  # (name, drain, gate, source, body, model, w, l, ng)
        self.ports = dict(canvas.ports)
        self.devices = [row[0] for row in self.rows]

    def spice(self):
        lines = [f"* {self.name}: drawn by virsel.prims", f".subckt {self.name} {' '.join(self.pins)}"]
        for name, drain, gate, source, body, model, w, l, ng in self.rows:
            lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={w:g}u l={l:g}u ng={ng}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = self.canvas.write(folder / f"{self.name}.gds")
        spice = folder / f"{self.name}.spice"
        spice.write_text(self.spice())
        return gds, spice


def _size(model, w, l, ng=1, what="device"):
    kit.device(model)
    width = kit.parse_um(w, f"{what} w")
    length = kit.parse_um(l, f"{what} l")
    if isinstance(ng, str):
        ng = int(kit.parse_number(ng, f"{what} ng"))
    kit.check_size(model, width, length, ng, what)
    return width, length, ng


def _tap(canvas, kind, x1, x2, y):
    """A tap strip 0.3 um high centred on y: ptap (substrate) or ntap (n-well)."""
    canvas.rect("Activ", x1, y - 0.15, x2, y + 0.15)
    canvas.rect("Metal1", x1, y - 0.15, x2, y + 0.15)
    if kind == "p":
        canvas.rect("pSD", x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    else:
        canvas.rect("NWell", x1 - 0.24, y - 0.39, x2 + 0.24, y + 0.39)
    count = int((x2 - x1 - 0.2 + 0.2) // 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
    for index in range(max(count, 1)):
        canvas.square("Cont", start + index * 0.36, y, CONT)


def _sd_strap(canvas, device, index, y1, y2):
    xc = device.sd[index]
    canvas.rect("Metal1", xc - 0.08, min(y1, device.y1), xc + 0.08, max(y2, device.y2))


def _single(canvas, model, w, l, ng, x, y, body_name, gate_side):
    """One device with a gate pad on gate_side and its body tap; returns the device."""
    device = canvas.device(model, w, l, ng, x, y)
    info = kit.device(model)
    thick = info["thick"]
    if gate_side == "top":
        yc = device.y2 + 0.18 + 0.105
        join = (device.y2, yc)
    else:
        yc = device.y1 - 0.18 - 0.105
        join = (yc, device.y1)
    for gate in device.gates:
        canvas.poly(gate[0], join[0], gate[1], join[1])
    x1, x2 = device.gates[0][0], device.gates[-1][1]
    if len(device.gates) > 1:
        canvas.poly(x1, yc - 0.065, x2, yc + 0.065)
    canvas.gate_contact(device.gates[0], yc)
    margin = 0.62 if thick else 0.31
    tap_y = (device.y1 - 0.95 - (0.4 if thick else 0)) if gate_side == "top" else (device.y2 + 0.95 + (0.4 if thick else 0))
    if info["type"] == "p":
        canvas.rect("NWell", device.activ[0] - margin, min(tap_y - 0.39, device.y1 - margin),
                    device.activ[1] + margin, max(tap_y + 0.39, device.y2 + margin))
    _tap(canvas, info["type"], device.activ[0], device.activ[1], tap_y)
    side = 1 if tap_y > device.y2 else -1
    edge = device.y2 if side > 0 else device.y1
    canvas.rect("Metal1", device.sd[0] - 0.08, min(edge, tap_y), device.sd[0] + 0.08, max(edge, tap_y))
    canvas.port(body_name, "Metal1", device.activ[0], tap_y - 0.15, device.activ[1], tap_y + 0.15)
    return device, yc


def device(model, w, l="0.13", ng=1):
    """A single transistor with ports S, G, D and B; the body is tapped beside it."""
    width, length, fingers = _size(model, w, l, ng)
    if fingers != 1:
        raise kit.KitError("device: a single primitive device has one finger; use stack for several")
    canvas = Canvas(f"{model}_w{width:g}_l{length:g}".replace(".", "p"))
    placed, yc = _single(canvas, model, width, length, 1, 0.0, 0.0, "B", "bottom")
    canvas.port("S", "Metal1", placed.sd[0] - 0.08, placed.y1, placed.sd[0] + 0.08, placed.y2)
    canvas.port("D", "Metal1", placed.sd[1] - 0.08, placed.y1, placed.sd[1] + 0.08, placed.y2)
    xc = sum(placed.gates[0]) / 2
    canvas.port("G", "Metal1", xc - 0.145, yc - 0.105, xc + 0.145, yc + 0.105)
    rows = [("M1", "D", "G", "S", "B", model, width, length, 1)]
    return Prim(canvas, ("D", "G", "S", "B"), rows)


def tgate(w, l="0.13", n="sg13_lv_nmos", p="sg13_lv_pmos", wp=None):
    """An nmos and a pmos in parallel between A and B, with separate gates GN and GP."""
    wn, length, _ = _size(n, w, l, 1, "tgate nmos")
    wpp, _, _ = _size(p, w if wp is None else wp, l, 1, "tgate pmos")
    if kit.device(n)["type"] != "n" or kit.device(p)["type"] != "p":
        raise kit.KitError("tgate: --n must be an nmos and --p a pmos")
    canvas = Canvas(f"tgate_wn{wn:g}_wp{wpp:g}".replace(".", "p"))
    thick = kit.device(n)["thick"] or kit.device(p)["thick"]
    gap = 3.2 if thick else 2.3
    nmos, ync = _single(canvas, n, wn, length, 1, 0.0, 0.0, "VSS", "bottom")
    pmos, ypc = _single(canvas, p, wpp, length, 1, 0.0, wn + gap, "VDD", "top")
    for index, net in ((0, "A"), (1, "B")):
        xc = nmos.sd[index]
        canvas.rect("Metal1", xc - 0.08, nmos.y2, xc + 0.08, pmos.y1)
    for index, net in ((0, "A"), (1, "B")):
        xc = nmos.sd[index]
        mid = (nmos.y2 + pmos.y1) / 2
        canvas.port(net, "Metal1", xc - 0.08, mid - 0.1, xc + 0.08, mid + 0.1)
    xg = sum(nmos.gates[0]) / 2
    canvas.port("GN", "Metal1", xg - 0.145, ync - 0.105, xg + 0.145, ync + 0.105)
    xg = sum(pmos.gates[0]) / 2
    canvas.port("GP", "Metal1", xg - 0.145, ypc - 0.105, xg + 0.145, ypc + 0.105)
    rows = [
        ("MN", "A", "GN", "B", "VSS", n, wn, length, 1),
        ("MP", "A", "GP", "B", "VDD", p, wpp, length, 1),
    ]
    return Prim(canvas, ("A", "B", "GN", "GP", "VDD", "VSS"), rows)


def split_inverter(wn, wp, l="0.13", n="sg13_lv_nmos", p="sg13_lv_pmos"):
    """An nmos and a pmos with a common drain OUT and separate gates GN and GP."""
    widthn, length, _ = _size(n, wn, l, 1, "split_inverter nmos")
    widthp, _, _ = _size(p, wp, l, 1, "split_inverter pmos")
    if kit.device(n)["type"] != "n" or kit.device(p)["type"] != "p":
        raise kit.KitError("split_inverter: --n must be an nmos and --p a pmos")
    canvas = Canvas(f"split_inverter_wn{widthn:g}_wp{widthp:g}".replace(".", "p"))
    thick = kit.device(n)["thick"] or kit.device(p)["thick"]
    gap = 3.2 if thick else 2.3
    nmos, ync = _single(canvas, n, widthn, length, 1, 0.0, 0.0, "VSS", "bottom")
    pmos, ypc = _single(canvas, p, widthp, length, 1, 0.0, widthn + gap, "VDD", "top")
    xc = nmos.sd[1]
    canvas.rect("Metal1", xc - 0.08, nmos.y2, xc + 0.08, pmos.y1)
    mid = (nmos.y2 + pmos.y1) / 2
    canvas.port("OUT", "Metal1", xc - 0.08, mid - 0.1, xc + 0.08, mid + 0.1)
    xg = sum(nmos.gates[0]) / 2
    canvas.port("GN", "Metal1", xg - 0.145, ync - 0.105, xg + 0.145, ync + 0.105)
    xg = sum(pmos.gates[0]) / 2
    canvas.port("GP", "Metal1", xg - 0.145, ypc - 0.105, xg + 0.145, ypc + 0.105)
    rows = [
        ("MN", "OUT", "GN", "VSS", "VSS", n, widthn, length, 1),
        ("MP", "OUT", "GP", "VDD", "VDD", p, widthp, length, 1),
    ]
    return Prim(canvas, ("OUT", "GN", "GP", "VDD", "VSS"), rows)


def stack(model, ws, l="0.13"):
    """Series devices sharing diffusion, as one multi-finger PCell; ports N0..Nk and G1..Gk."""
    if isinstance(ws, str):
        ws = [part for part in ws.split(",") if part.strip()]
    if len(ws) < 2:
        raise kit.KitError("stack: give at least two widths")
    widths = [_size(model, w, l, 1, f"stack device {index + 1}")[0] for index, w in enumerate(ws)]
    length = kit.parse_um(l, "stack l")
    if len(set(widths)) != 1:
        raise kit.KitError("stack: the kit's PCell shares diffusion only between fingers of equal width, "
                           f"not {', '.join(f'{w:g}' for w in widths)}")
    count = len(widths)
    canvas = Canvas(f"stack{count}_{model}_w{widths[0]:g}".replace(".", "p"))
    info = kit.device(model)
    placed = canvas.device(model, widths[0] * count, length, count, 0.0, 0.0)
    yc = placed.y1 - 0.18 - 0.105
    for index, gate in enumerate(placed.gates):
        canvas.poly(gate[0], yc, gate[1], placed.y1)
        canvas.gate_contact(gate, yc)
        xg = sum(gate) / 2
        canvas.port(f"G{index + 1}", "Metal1", xg - 0.145, yc - 0.105, xg + 0.145, yc + 0.105)
    for index, xc in enumerate(placed.sd):
        canvas.port(f"N{index}", "Metal1", xc - 0.08, placed.y1, xc + 0.08, placed.y2)
    body = "VDD" if info["type"] == "p" else "VSS"
    margin = 0.62 if info["thick"] else 0.31
    tap_y = placed.y2 + 0.95 + (0.4 if info["thick"] else 0)
    if info["type"] == "p":
        canvas.rect("NWell", placed.activ[0] - margin, placed.y1 - margin, placed.activ[1] + margin, tap_y + 0.39)
    _tap(canvas, info["type"], placed.activ[0], placed.activ[1], tap_y)
    canvas.port(body, "Metal1", placed.activ[0], tap_y - 0.15, placed.activ[1], tap_y + 0.15)
    rows = [
        (f"M{index + 1}", f"N{index}", f"G{index + 1}", f"N{index + 1}", body, model, widths[0], length, 1)
        for index in range(count)
    ]
    pins = [f"N{index}" for index in range(count + 1)] + [f"G{index + 1}" for index in range(count)] + [body]
    return Prim(canvas, pins, rows)
