"""Layout primitives over the SG13G2 SG13_dev PCells."""

import math
import os
import sys
import tempfile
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
GRID = 0.005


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
    # The kit's library writes preprocessed modules under fixed names in the temporary folder and
    # deletes them after import, so two builds that load it at once can delete each other's file.
    # Each load gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="virsel-pycell-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise kit.KitError("the SG13_dev PCell library did not load")
    return lib


def _dbu(value):
    return int(round(value / DBU))


def on_grid(value):
    """value moved down onto the kit's 5 nm drawing grid"""
    return round(math.floor(round(value / GRID, 6)) * GRID, 6)


@dataclass
class Device:
    """One placed transistor (or a multi-finger PCell) and where its parts lie, in um."""

    model: str
    w: float
    l: float
    ng: int
    x: float
    y: float
    activ: tuple = (0.0, 0.0)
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

    def device(self, model, w, l, ng, x, y):
        """Place a PCell with its active area's lower-left corner at (x, y)."""
        kit.check_size(model, w, l, ng)
        cell = self.pcell(model, w, l, ng)
        finger = round(w / ng, 6)
        activ = 2 * 0.34 + ng * l + (ng - 1) * 0.38
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(_dbu(x), _dbu(y))))
        placed = Device(model, w, l, ng, x, y)
        placed.y1, placed.y2 = y, y + finger
        for index in range(ng + 1):
            placed.sd.append(round(x + 0.15 + index * (l + 0.38), 6))
        for index in range(ng):
            start = x + 0.34 + index * (l + 0.38)
            placed.gates.append((round(start, 6), round(start + l, 6)))
        placed.activ = (x, x + activ)
        self.devices.append(placed)
        return placed

    def turned_device(self, model, w, l, x, y):
        """Place a one-finger PCell turned by 90 degrees, its gate across, with its active area's
        lower-left corner at (x, y). The contact rows and the gate are given as heights: sd holds
        the two rows' centres, bottom first, and gates the gate's (y1, y2)."""
        kit.check_size(model, w, l, 1)
        cell = self.pcell(model, w, l, 1)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, _dbu(x + w), _dbu(y))))
        placed = Device(model, w, l, 1, x, y)
        placed.activ = (x, round(x + w, 6))
        placed.y1, placed.y2 = y, round(y + 0.68 + l, 6)
        placed.sd = [round(y + 0.15, 6), round(y + 0.15 + l + 0.38, 6)]
        placed.gates = [(round(y + 0.34, 6), round(y + 0.34 + l, 6))]
        self.devices.append(placed)
        return placed

    def gate_contact(self, gate, yc, xc=None, metal=(PAD, 0.21)):
        """A poly pad with one contact at height yc on a gate (x1, x2), joined to the gate."""
        x1, x2 = gate
        # the middle of a gate with an odd length in 5 nm steps lies off the grid
        xc = on_grid((x1 + x2) / 2) if xc is None else xc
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


def _name(kind, n, p, sizes):
    oxide = "hv" if kit.device(n)["thick"] or kit.device(p)["thick"] else "lv"
    return f"{kind}_{oxide}_{sizes}".replace(".", "p")


def _tap(canvas, kind, x1, x2, y):
    """A tap strip 0.3 um high centred on y: 'p' ties the substrate, 'n' an n-well."""
    canvas.rect("Activ", x1, y - 0.15, x2, y + 0.15)
    canvas.rect("Metal1", x1, y - 0.15, x2, y + 0.15)
    if kind == "p":
        canvas.rect("pSD", x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    else:
        canvas.rect("NWell", x1 - 0.24, y - 0.39, x2 + 0.24, y + 0.39)
    count = max(int((x2 - x1 - 0.2 + 0.2) // 0.36), 1)
    start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        canvas.square("Cont", start + index * 0.36, y, CONT)


def _tap_distance(model):
    """From the active edge to the centre of the body tap on the far side of the device."""
    info = kit.device(model)
    if info["type"] == "n":
        return 0.79 + 0.15 if info["thick"] else 0.55 + 0.15
    return 0.89 + 0.15 if info["thick"] else 0.65 + 0.15


def _body(canvas, placed, side, name):
    """The body tap of a device above (side +1) or below (side -1) it, with the well of a pmos."""
    info = kit.device(placed.model)
    edge = placed.y2 if side > 0 else placed.y1
    tap_y = edge + side * _tap_distance(placed.model)
    x1, x2 = placed.activ[0], max(placed.activ[1], placed.activ[0] + 0.81)
    if info["type"] == "p":
        margin = 0.62 if info["thick"] else 0.31
        low, high = sorted((tap_y - side * 0.39, edge - side * (placed.y2 - placed.y1 + margin)))
        canvas.rect("NWell", x1 - margin, min(low, tap_y - 0.39), x2 + margin, max(high, tap_y + 0.39))
    _tap(canvas, "p" if info["type"] == "n" else "n", x1, x2, tap_y)
    canvas.port(name, "Metal1", x1, tap_y - 0.15, x2, tap_y + 0.15)
    return tap_y


def _offset_gate(canvas, placed, side, reach):
    """A gate pad beside the device's right contact column, joined by a poly stub on one side."""
    gate = placed.gates[0]
    edge = placed.y2 if side > 0 else placed.y1
    yc = edge + side * reach
    xc = placed.sd[-1] + 0.5
    canvas.poly(gate[0], min(edge, yc - side * 0.065), gate[1], max(edge, yc - side * 0.065))
    canvas.poly(gate[0], yc - 0.065, xc, yc + 0.065)
    canvas.gate_contact((xc - 0.065, xc + 0.065), yc, metal=(0.45, 0.21))
    return xc, yc


def _strap(canvas, x, y1, y2):
    canvas.rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def device(model, w, l="0.13", ng=1):
    """A single transistor with ports S, G, D and B; the body is tapped beside it."""
    width, length, fingers = _size(model, w, l, ng)
    if fingers != 1:
        raise kit.KitError("device: a single primitive device has one finger; use stack for several")
    info = kit.device(model)
    canvas = Canvas(f"{model}_w{width:g}_l{length:g}".replace(".", "p"))
    placed = canvas.device(model, width, length, 1, 0.0, 0.0)
    if info["thick"]:
        bottom = 0.52 if info["type"] == "n" else 0.62
        canvas.rect("ThickGateOx", -0.62, -bottom, placed.activ[1] + 1.4, placed.y2 + 0.9)
    xc, yc = _offset_gate(canvas, placed, +1, 0.45)
    _body(canvas, placed, -1, "B")
    for index, name in ((0, "S"), (1, "D")):
        x = placed.sd[index]
        _strap(canvas, x, placed.y1, placed.y2 + 0.35)
        canvas.port(name, "Metal1", x - 0.08, placed.y1, x + 0.08, placed.y2)
    canvas.port("G", "Metal1", xc - 0.145, yc - 0.105, xc + 0.145, yc + 0.105)
    rows = [("M1", "D", "G", "S", "B", model, width, length, 1)]
    return Prim(canvas, ("D", "G", "S", "B"), rows)


def _pair(kind, n, p, wn, wp, length):
    """An nmos below and a pmos above, with gate pads between them and taps outside."""
    for model, polarity, flag in ((n, "n", "--n"), (p, "p", "--p")):
        if kit.device(model)["type"] != polarity:
            raise kit.KitError(f"{kind}: {flag} must be {'an nmos' if polarity == 'n' else 'a pmos'}, not {model}")
    ln = lp = length
    thick = kit.device(n)["thick"] or kit.device(p)["thick"]
    canvas = Canvas(_name(kind, n, p, f"wn{wn:g}_wp{wp:g}"))
    gap = 2.5 if thick else 1.4
    nmos = canvas.device(n, wn, ln, 1, 0.0, 0.0)
    pmos = canvas.device(p, wp, lp, 1, 0.0, wn + gap)
    if thick:
        top = pmos.y2 + _tap_distance(p) - 0.27 - 0.15
        canvas.rect("ThickGateOx", -0.62, -_tap_distance(n) + 0.27 + 0.15, max(nmos.activ[1], pmos.activ[1]) + 1.4, top)
    gn = _offset_gate(canvas, nmos, +1, 0.45 if not thick else 0.7)
    gp = _offset_gate(canvas, pmos, -1, 0.45 if not thick else 0.7)
    _body(canvas, nmos, -1, "VSS")
    _body(canvas, pmos, +1, "VDD")
    for name, (xc, yc) in (("GN", gn), ("GP", gp)):
        canvas.port(name, "Metal1", xc - 0.145, yc - 0.105, xc + 0.145, yc + 0.105)
    return canvas, nmos, pmos, ln, lp


def tgate(w, l="0.13", n="sg13_lv_nmos", p="sg13_lv_pmos", wp=None):
    """An nmos and a pmos in parallel between A and B, with separate gates GN and GP."""
    wn, length, _ = _size(n, w, l, 1, "tgate nmos")
    wpp, _, _ = _size(p, w if wp is None else wp, l, 1, "tgate pmos")
    canvas, nmos, pmos, ln, lp = _pair("tgate", n, p, wn, wpp, length)
    for index, name in ((0, "A"), (1, "B")):
        x = nmos.sd[index]
        _strap(canvas, x, nmos.y2, pmos.y1)
        canvas.port(name, "Metal1", x - 0.08, nmos.y1, x + 0.08, nmos.y2)
    rows = [
        ("MN", "A", "GN", "B", "VSS", n, wn, ln, 1),
        ("MP", "A", "GP", "B", "VDD", p, wpp, lp, 1),
    ]
    return Prim(canvas, ("A", "B", "GN", "GP", "VDD", "VSS"), rows)


def split_inverter(wn, wp, l="0.13", n="sg13_lv_nmos", p="sg13_lv_pmos"):
    """An nmos and a pmos with a common drain OUT and separate gates GN and GP."""
    widthn, length, _ = _size(n, wn, l, 1, "split_inverter nmos")
    widthp, _, _ = _size(p, wp, l, 1, "split_inverter pmos")
    canvas, nmos, pmos, ln, lp = _pair("split_inverter", n, p, widthn, widthp, length)
    x = nmos.sd[1]
    _strap(canvas, x, nmos.y2, pmos.y1)
    canvas.port("OUT", "Metal1", x - 0.08, nmos.y1, x + 0.08, nmos.y2)
    _strap(canvas, nmos.sd[0], nmos.y1, nmos.y1 - _tap_distance(n))
    _strap(canvas, pmos.sd[0], pmos.y2, pmos.y2 + _tap_distance(p))
    rows = [
        ("MN", "OUT", "GN", "VSS", "VSS", n, widthn, ln, 1),
        ("MP", "OUT", "GP", "VDD", "VDD", p, widthp, lp, 1),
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
    info = kit.device(model)
    canvas = Canvas(f"stack{count}_{model}_w{widths[0]:g}_l{length:g}".replace(".", "p"))
    placed = canvas.device(model, round(widths[0] * count, 6), length, count, 0.0, 0.0)
    if info["thick"]:
        canvas.rect("ThickGateOx", -0.62, -_tap_distance(model) + 0.27 + 0.15, placed.activ[1] + 0.62,
                    placed.y2 + 0.18 + 0.5 + 0.62)
    yc = placed.y2 + 0.18 + 0.14
    for index, gate in enumerate(placed.gates):
        canvas.poly(gate[0], placed.y2, gate[1], yc)
        xg, _ = canvas.gate_contact(gate, yc, metal=(0.33, 0.28))
        canvas.port(f"G{index + 1}", "Metal1", xg - 0.145, yc - 0.105, xg + 0.145, yc + 0.105)
    for index, xc in enumerate(placed.sd):
        _strap(canvas, xc, placed.y1 - _tap_distance(model) + 0.33, placed.y2)
        canvas.port(f"N{index}", "Metal1", xc - 0.08, placed.y1, xc + 0.08, placed.y2)
    body = "VDD" if info["type"] == "p" else "VSS"
    _body(canvas, placed, -1, body)
    rows = [
        (f"M{index + 1}", f"N{index}", f"G{index + 1}", f"N{index + 1}", body, model, widths[0], length, 1)
        for index in range(count)
    ]
    pins = [f"N{index}" for index in range(count + 1)] + [f"G{index + 1}" for index in range(count)] + [body]
    return Prim(canvas, pins, rows)


# tap rings, in um from the kit's layout rules
RING_KINDS = ("both", "n", "p")
STRIP = 0.30  # Activ and Metal1 of a ring: one contact and the 0.07 of Cnt.c round it
CONT_PITCH = 0.36
NWELL_OVER_NTAP = 0.24  # NW.e
PSD_OVER_PTAP = 0.03  # pSD.c1
NWELL_TO_PTAP = 0.24  # NW.f
NWELL_WIDTH = 0.62  # NW.a
# The n ring's NWell keeps 0.62 from the cell's bounding box. That is NW.d1 and NW.f1 for
# thick-oxide taps and devices, and NW.b for the notch left where the cell's n-well has merged.
NWELL_CLEAR = 0.62
# an n-well of the cell that the ring can't merge with stays a net of its own (NW.b1)
NWELL_APART = 1.80
# A p ring alone keeps its pSD 0.40 from the cell's bounding box, which is pSD.j1 to a thick-oxide
# nmos gate and more than pSD.b (0.31) to the cell's pSD. Its Activ then lies well outside the
# cell's ThickGateOx (TGO.b, 0.27) and n-wells (NW.f, 0.24).
PTAP_CLEAR = 0.40 + PSD_OVER_PTAP


class Tapring:
    """A cell placed unchanged inside tap rings, as a top cell of its own; its ports are the rings'."""

    def __init__(self, canvas, kind, inner):
        self.canvas = canvas
        self.name = canvas.name
        self.kind = kind
        self.inner = inner  # the wrapped cell's bounding box in um, out on the 5 nm grid
        self.ports = dict(canvas.ports)

    @property
    def cell(self):
        return self.canvas.cell

    def write(self, folder):
        return (self.canvas.write(Path(folder) / f"{self.name}.gds"),)


def _snap(value):
    return round(round(value / GRID) * GRID, 6)


def _grown(box, sides):
    """box (x1, y1, x2, y2) grown by sides (left, bottom, right, top), or by one amount all round."""
    if not isinstance(sides, (tuple, list)):
        sides = (sides,) * 4
    return (round(box[0] - sides[0], 6), round(box[1] - sides[1], 6),
            round(box[2] + sides[2], 6), round(box[3] + sides[3], 6))


def _frame(canvas, layer, hole, width):
    """A closed frame of the given width round hole, as four rectangles overlapping at the corners."""
    x1, y1, x2, y2 = hole
    canvas.rect(layer, x1 - width, y1 - width, x2 + width, y1)
    canvas.rect(layer, x1 - width, y2, x2 + width, y2 + width)
    canvas.rect(layer, x1 - width, y1, x1, y2)
    canvas.rect(layer, x2, y1, x2 + width, y2)


def _ring(canvas, kind, hole, port):
    """A tap ring whose Activ and Metal1 frame hole, with contacts all round: 'n' in its own NWell,
    'p' in pSD. Returns the outer edge of its well or implant."""
    _frame(canvas, "Activ", hole, STRIP)
    _frame(canvas, "Metal1", hole, STRIP)
    if kind == "n":
        well = NWELL_OVER_NTAP
        _frame(canvas, "NWell", _grown(hole, -well), STRIP + 2 * well)
    else:
        well = PSD_OVER_PTAP
        _frame(canvas, "pSD", _grown(hole, -well), STRIP + 2 * well)

    # contacts on the strip's centre line, each side from its first corner
    x1, y1, x2, y2 = _grown(hole, STRIP / 2)
    corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        count = max(int(math.floor((abs(bx - ax) + abs(by - ay)) / CONT_PITCH + 1e-6)), 1)
        for index in range(count):
            share = index / count
            canvas.square("Cont", _snap(ax + (bx - ax) * share), _snap(ay + (by - ay) * share), CONT)

    x1, y1, x2, y2 = _grown(hole, STRIP)
    canvas.port(port, "Metal1", x1, y1, x2, hole[1])
    return _grown(hole, STRIP + well)


def _wrapped(around):
    canvas = getattr(around, "canvas", around)
    cell = getattr(canvas, "cell", canvas)
    if not isinstance(cell, db.Cell):
        raise kit.KitError(f"tapring: can't wrap a {type(around).__name__}; "
                           "give a KLayout cell, a Canvas or a primitive")
    return cell


def _region(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _nwell_runs(nwell, edge):
    """The stretches of the cell's n-well, at least NW.a long, that lie on each side of its bounding
    box edge, in dbu."""
    least = _dbu(NWELL_WIDTH)
    runs = {"left": [], "bottom": [], "right": [], "top": []}
    for stretch in nwell.edges().each():
        x1, x2 = sorted((stretch.x1, stretch.x2))
        y1, y2 = sorted((stretch.y1, stretch.y2))
        if x1 == x2 and x1 in (edge.left, edge.right) and y2 - y1 >= least:
            runs["left" if x1 == edge.left else "right"].append((y1, y2))
        elif y1 == y2 and y1 in (edge.bottom, edge.top) and x2 - x1 >= least:
            runs["bottom" if y1 == edge.bottom else "top"].append((x1, x2))
    return runs


def _nwell_bridges(runs, edge, hole):
    """NWell from each run out to the ring's NWell hole, and the corner square where the runs of two
    sides meet at a corner, so that no PWell is left enclosed there."""
    left, bottom, right, top = edge.left, edge.bottom, edge.right, edge.top
    bridges = db.Region()
    for y1, y2 in runs["left"]:
        bridges.insert(db.Box(hole.left, y1, left, y2))
    for y1, y2 in runs["right"]:
        bridges.insert(db.Box(right, y1, hole.right, y2))
    for x1, x2 in runs["bottom"]:
        bridges.insert(db.Box(x1, hole.bottom, x2, bottom))
    for x1, x2 in runs["top"]:
        bridges.insert(db.Box(x1, top, x2, hole.top))

    corners = (
        ("left", bottom, "bottom", left, db.Box(hole.left, hole.bottom, left, bottom)),
        ("right", bottom, "bottom", right, db.Box(right, hole.bottom, hole.right, bottom)),
        ("left", top, "top", left, db.Box(hole.left, top, left, hole.top)),
        ("right", top, "top", right, db.Box(right, top, hole.right, hole.top)),
    )
    for upright, y, level, x, square in corners:
        if any(y in ends for ends in runs[upright]) and any(x in ends for ends in runs[level]):
            bridges.insert(square)
    return bridges.merged()


def tapring(around, kind="both", gap=0.0):
    """around (a KLayout cell, a Canvas or a primitive) placed unchanged in a new top cell
    NAME_tapring inside tap rings: 'n' an n-well ring tied to VDD, 'p' a substrate ring tied to
    VSS, 'both' the n ring next to the cell and the p ring outside it. The cell's n-wells that
    reach its bounding box are joined to the n ring's NWell. gap (um) widens the space between
    the cell's bounding box and the inner ring beyond the rules' least."""
    if kind not in RING_KINDS:
        raise kit.KitError(f"tapring: unknown kind '{kind}'; kinds: {', '.join(RING_KINDS)}")
    gap = kit.parse_um(gap, "tapring gap")
    if gap < 0:
        raise kit.KitError(f"tapring gap: {gap:g} um is negative")
    if abs(gap / GRID - round(gap / GRID)) > 1e-6:
        raise kit.KitError(f"tapring gap: {gap:g} um is off the kit's 5 nm grid")
    source = _wrapped(around)
    if source.bbox().empty():
        raise kit.KitError(f"tapring: {source.name} holds no shapes to wrap")

    canvas = Canvas(f"{source.name}_tapring")
    placed = canvas.layout.create_cell(source.name)
    placed.copy_tree(source)
    canvas.cell.insert(db.CellInstArray(placed.cell_index(), db.Trans()))

    # the cell's bounding box, moved out onto the 5 nm grid
    edge = placed.bbox()
    step = _dbu(GRID)
    snapped = db.Box(math.floor(edge.left / step) * step, math.floor(edge.bottom / step) * step,
                     math.ceil(edge.right / step) * step, math.ceil(edge.top / step) * step)
    inner = (snapped.left * DBU, snapped.bottom * DBU, snapped.right * DBU, snapped.top * DBU)
    inner = tuple(round(value, 6) for value in inner)

    if kind in ("both", "n"):
        nwell = _region(placed, "NWell")
        runs = _nwell_runs(nwell, edge)
        clear = [NWELL_CLEAR + gap] * 4

        # keep a well that stays a net of its own NW.b1 away from every side
        least = db.Box(*(_dbu(value) for value in _grown(inner, clear)))
        for alone in nwell.not_interacting(_nwell_bridges(runs, edge, least)).each():
            box = alone.bbox()
            distances = (box.left - snapped.left, box.bottom - snapped.bottom,
                         snapped.right - box.right, snapped.top - box.top)
            for side, distance in enumerate(distances):
                clear[side] = max(clear[side], round(NWELL_APART - distance * DBU + gap, 6))

        hole = db.Box(*(_dbu(value) for value in _grown(inner, clear)))
        canvas.cell.shapes(canvas.layer("NWell")).insert(_nwell_bridges(runs, edge, hole))
        outer = _ring(canvas, "n", _grown(inner, [value + NWELL_OVER_NTAP for value in clear]), "VDD")

    if kind == "p":
        outer = _ring(canvas, "p", _grown(inner, PTAP_CLEAR + gap), "VSS")
    elif kind == "both":
        outer = _ring(canvas, "p", _grown(outer, NWELL_TO_PTAP), "VSS")

    canvas.boundary(*outer)
    return Tapring(canvas, kind, inner)
