"""Layout of the per-column refresh generator inside its tap ring, drawn from sizes/refresh_gen.json."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, prims, refresh_gen
from ..prims import db

NAME = "refresh_gen"
CORE = "refresh_gen_core"
PROBES = ("rf_g2", "rfb_g2", "access_q", "write_q")


class LayoutError(ValueError):
    """A device list that this floorplan can't draw."""


@dataclass(frozen=True)
class Kind:
    """A row of one domain and polarity: its body net, which is also its rail, and its oxide."""

    domain: str
    polarity: str
    rail: str
    thick: bool
    finger: float  # widest finger, which sets the row's height


KINDS = {
    ("logic", "n"): Kind("logic", "n", "VSS", False, 1.5),
    ("logic", "p"): Kind("logic", "p", "VDD", False, 2.0),
    ("rf", "n"): Kind("rf", "n", "VSS", True, 2.0),
    ("rf", "p"): Kind("rf", "p", "VPP", True, 2.0),
    ("rfb", "n"): Kind("rfb", "n", "VNN", True, 2.4),
    ("rfb", "p"): Kind("rfb", "p", "VDD", True, 4.0),
}
# nets that go below 0 V, which n+ diffusion in the plain substrate must never touch
BELOW_GROUND = ("VNN", "RFB")
# rails that draw() straps to the tap rings
RING_NETS = ("VDD", "VSS")

# floorplan, in um
RAIL = 0.30
RAIL_TO_ACTIV = {False: 0.40, True: 1.00}
X_LEFT = 2.00
PAD_X = 0.45  # gate pad beyond the last contact column
NEXT_X = 0.75  # last contact column to the next device's active area
BAR = (0.08, 0.24)  # poly bar joining the gates, from the active edge towards the channel
PAD_Y = 0.25
TRACK = 0.21
TRACK_PITCH = 0.46
TRACK_GAP = 0.60  # least gap between two nets' via centres on one track
TRACK_END = 0.145  # a track's end beyond its last via centre
TRACK_LEAST = 0.80  # Metal2 least area over the track's width
FIRST_TRACK = 0.60  # nmos active edge to the first track (Metal1 pads only)
LAST_TRACK = 0.95  # last track to the pmos active edge (Metal2 pads of the via stacks)
SPINE_PITCH = 0.50
SPINE_GAP = 0.60
SPINE_MARGIN = 0.60  # last device to the first spine
RIGHT_MARGIN = 1.60  # last spine to the edge, so that spines stay inside the isolbox
TOP_MARGIN = 1.20  # VPP well to the top edge, so that the ring keeps NW.b1 without merging it
MAX_WIDTH = 35.0  # every device within 20 um of a ring tap (LU.a, LU.b)

# isolbox: NWell ring width and where its Activ ring lies, from the outer edge
ISO_WELL = 1.05
ISO_ACTIV = (0.24, 0.81)
ISO_TAP_GAP = 0.60  # inner NWell edge to the VNN tap's Activ (nmosi.b, 1.24 inside the nBuLay)
ISO_TOP_GAP = 0.30  # last track to the inner NWell edge
# Outer NWell edge to the thick pmos active edge. The pmos well stays NW.b apart from the isolbox
# instead of merging with it, because the kit generates nBuLay inside a wide merged well and that
# would come within NBL.b of the isolbox's own.
ISO_TO_PMOS = 1.24

# wells, implants and thick oxide beyond the active area
NWELL_OVER = {False: 0.31, True: 0.62}
PSD_OVER = {False: (0.18, 0.30), True: (0.18, 0.40)}
TGO_OVER = {"n": 0.52, "p": 0.62}
TAP_NWELL = 0.24


def fingers(width, limit):
    """The fewest equal fingers, each at most limit wide and on the kit's grid."""
    count = max(1, math.ceil(round(width / limit, 6)))
    while True:
        finger = round(width / count, 6)
        on_grid = abs(finger * 200 - round(finger * 200)) < 1e-6
        small = finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6
        if on_grid and not small:
            return count
        count += 1
        if count > 100:
            raise LayoutError(f"no equal fingers of at most {limit:g} um make {width:g} um")


@dataclass
class Placed:
    device: refresh_gen.Device
    kind: Kind
    ng: int
    x: float = 0.0

    @property
    def finger(self):
        return round(self.device.w / self.ng, 6)

    @property
    def width(self):
        return round(2 * 0.34 + self.ng * self.device.l + (self.ng - 1) * 0.38, 6)

    @property
    def columns(self):
        return [round(self.x + 0.15 + index * (self.device.l + 0.38), 6) for index in range(self.ng + 1)]

    @property
    def gates(self):
        starts = [self.x + 0.34 + index * (self.device.l + 0.38) for index in range(self.ng)]
        return [(round(start, 6), round(start + self.device.l, 6)) for start in starts]

    @property
    def pad(self):
        return round(self.columns[-1] + PAD_X, 6)

    @property
    def right(self):
        """where the next device's active area may start"""
        return round(self.columns[-1] + NEXT_X, 6)

    def pins(self):
        """(net, x, what) of every column and of the gate pad; even columns are sources"""
        found = []
        for index, x in enumerate(self.columns):
            net = self.device.source if index % 2 == 0 else self.device.drain
            found.append((net, x, "sd"))
        found.append((self.device.gate, self.pad, "gate"))
        return found


@dataclass
class Row:
    kind: Kind
    devices: list = field(default_factory=list)
    edge: float = 0.0  # y of the active edge on the channel side
    side: int = 1  # +1 when the channel lies above the row

    @property
    def height(self):
        return max((placed.finger for placed in self.devices), default=0.0)

    @property
    def left(self):
        return min(placed.x for placed in self.devices)

    @property
    def right(self):
        return max(placed.pad + 0.15 for placed in self.devices)

    def far(self, offset=0.0):
        """y beyond the tallest device on the rail side"""
        return round(self.edge - self.side * (self.height + offset), 6)


@dataclass
class Band:
    """An nmos row and a pmos row facing each other across a routing channel, between two rails."""

    domain: str
    n: Row
    p: Row
    flipped: bool = False  # the pmos row below the channel
    tracks: dict = field(default_factory=dict)  # net -> track index
    count: int = 0
    rail_n: float = 0.0
    rail_p: float = 0.0
    track_y0: float = 0.0

    @property
    def sign(self):
        return -1 if self.flipped else 1

    def track_y(self, index):
        return round(self.track_y0 + self.sign * index * TRACK_PITCH, 6)

    def pins(self):
        found = []
        for row in (self.n, self.p):
            for placed in row.devices:
                for net, x, what in placed.pins():
                    if not (what == "sd" and net == row.kind.rail):
                        found.append((net, x, row, placed, what))
        return found


@dataclass
class Plan:
    bands: list
    spines: dict  # net -> (x, track ys, rail y or None)
    rails: list  # (y, net)
    width: float
    height: float
    pockets: list  # (bottom, top) of each isolbox


def _rows(devices):
    """Every device in the row of its domain and polarity, in the order of the list."""
    rows = {key: [] for key in KINDS}
    for device in devices:
        info = kit.device(device.model)
        if device.domain not in refresh_gen.DOMAINS:
            raise LayoutError(f"{device.name}: unknown domain '{device.domain}'")
        kind = KINDS[(device.domain, info["type"])]
        if info["thick"] != kind.thick:
            oxide = "thick" if kind.thick else "thin"
            raise LayoutError(f"{device.name}: the {device.domain} rows hold {oxide}-oxide devices, not {device.model}")
        if device.body != kind.rail:
            raise LayoutError(f"{device.name}: body {device.body}, but a {device.domain} {info['type']}mos sits in a "
                              f"well or substrate at {kind.rail}")
        low = [net for net in (device.drain, device.source) if net in BELOW_GROUND]
        if info["type"] == "n" and device.domain != "rfb" and low:
            raise LayoutError(f"{device.name}: n+ diffusion in the substrate can't carry {low[0]}, which goes "
                              "below 0 V; draw it in the rfb domain")
        rows[(device.domain, info["type"])].append(Placed(device, kind, fingers(device.w, kind.finger)))
    return rows


def _groups(placed):
    order = []
    for item in placed:
        if item.device.group not in order:
            order.append(item.device.group)
    return order


def _group_width(group, rows):
    return max(sum(item.width + NEXT_X - 0.15 for item in row if item.device.group == group) for row in rows)


def _place(band, groups):
    """The group's nmos and pmos start at the same x, one device after another."""
    cursor = X_LEFT
    for group in groups:
        ends = []
        for row in (band.n, band.p):
            x = cursor
            for item in row.devices:
                if item.device.group == group:
                    item.x = round(x, 6)
                    x = item.right
            ends.append(x)
        cursor = max(ends)


def _split(groups, widths, count, whole=lambda start, end: True):
    """groups in order, cut into count bands with the least longest band, each band's groups
    groups[start:end] passing whole; None when no such cut exists"""
    total = [0.0]
    for group in groups:
        total.append(total[-1] + widths[group])
    size = len(groups)
    # best[k][i]: the least longest band when the first i groups fill k bands
    best = [[math.inf] * (size + 1) for _ in range(count + 1)]
    cut = [[0] * (size + 1) for _ in range(count + 1)]
    best[0][0] = 0.0
    for bands in range(1, count + 1):
        for end in range(bands, size + 1):
            for start in range(bands - 1, end):
                if not whole(start, end):
                    continue
                longest = max(best[bands - 1][start], total[end] - total[start])
                if longest < best[bands][end]:
                    best[bands][end], cut[bands][end] = longest, start
    if best[count][size] == math.inf:
        return None
    parts, end = [], size
    for bands in range(count, 0, -1):
        start = cut[bands][end]
        parts.insert(0, groups[start:end])
        end = start
    return parts


def _track_end(low, high):
    """the last via centre of a track, moved on where the track must grow to its least length"""
    return max(high, round(low + TRACK_LEAST - 2 * TRACK_END, 6))


def _tracks(band, wide):
    """Left-edge packing of each net's span on the channel's tracks; nets in wide run on to the spines."""
    spans = {}
    for net, x, *_ in band.pins():
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        high = math.inf if net in wide else _track_end(low, high)
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[index] = high
                band.tracks[net] = index
                break
        else:
            ends.append(high)
            band.tracks[net] = len(ends) - 1
    band.count = max(len(ends), 1)


def _stack_y(band, previous):
    """Rails, rows and tracks of a band from its first rail up, in um."""
    n, p = band.n, band.p
    span = (band.count - 1) * TRACK_PITCH
    if not band.flipped:
        band.rail_n = previous
        n.side, p.side = 1, -1
        n.edge = round(previous + RAIL / 2 + RAIL_TO_ACTIV[n.kind.thick] + n.height, 6)
        band.track_y0 = round(n.edge + FIRST_TRACK, 6)
        p.edge = round(band.track_y0 + span + LAST_TRACK, 6)
        band.rail_p = round(p.edge + p.height + RAIL_TO_ACTIV[p.kind.thick] + RAIL / 2, 6)
        return band.rail_p
    band.rail_p = previous
    n.side, p.side = -1, 1
    p.edge = round(previous + RAIL / 2 + RAIL_TO_ACTIV[p.kind.thick] + p.height, 6)
    band.track_y0 = round(p.edge + LAST_TRACK + span, 6)
    n.edge = round(band.track_y0 + FIRST_TRACK, 6)
    band.rail_n = round(n.edge + n.height + RAIL_TO_ACTIV[n.kind.thick] + RAIL / 2, 6)
    return band.rail_n


def _length(band):
    return max(row.right for row in (band.n, band.p) if row.devices)


def plan(devices, logic_bands=None, rf_bands=None, rfb_bands=None):
    """Rows, tracks and spines for the device list, with the fewest bands that keep the cell narrow
    enough for the tap ring's latch-up reach. A domain gets more bands only while its longest band
    sets the cell's width; a count that is given stays as given."""
    rows = _rows(devices)
    if not (rows[("logic", "n")] or rows[("logic", "p")]):
        raise LayoutError("the device list holds no logic devices")
    given = {"logic": logic_bands, "rf": rf_bands, "rfb": rfb_bands}
    counts = {domain: 1 if count is None else count for domain, count in given.items()}
    drawn = _plan(devices, counts["logic"], counts["rf"], counts["rfb"])
    while drawn.width > MAX_WIDTH:
        widest = max(drawn.bands, key=_length).domain
        groups = len(_groups(rows[(widest, "n")] + rows[(widest, "p")]))
        step = 2 if widest == "logic" else 1
        narrower = None
        if given[widest] is None:
            for count in range(counts[widest] + step, groups + 1, step):
                try:
                    narrower = _plan(devices, **dict(counts, **{widest: count}))
                except LayoutError:
                    continue
                counts[widest] = count
                break
        if narrower is None:
            found = ", ".join(f"{counts[domain]} {domain}" for domain in ("rfb", "logic", "rf"))
            raise LayoutError(f"the generator is {drawn.width:g} um wide with {found} bands, beyond the "
                              f"{MAX_WIDTH:g} um that keeps every device within 20 um of a ring tap")
        drawn = narrower
    return drawn


def _parts(devices, rows, domain, count):
    """The domain's groups in list order, cut into count bands that each hold an nmos and a pmos."""
    placed = sorted(rows[(domain, "n")] + rows[(domain, "p")], key=lambda item: devices.index(item.device))
    order = _groups(placed)
    widths = {group: _group_width(group, (rows[(domain, "n")], rows[(domain, "p")])) for group in order}
    kinds = {group: {item.kind.polarity for item in placed if item.device.group == group} for group in order}

    def whole(start, end):
        return set().union(*(kinds[group] for group in order[start:end])) == {"n", "p"}

    if count < 1 or count > len(order):
        raise LayoutError(f"{count} {domain} bands: give at least one and at most the {len(order)} "
                          f"{domain} groups")
    parts = _split(order, widths, count, whole)
    if parts is None:
        raise LayoutError(f"the {domain} groups can't be cut into {count} bands that each hold an nmos "
                          "and a pmos")
    return parts


def _plan(devices, logic, rf=1, rfb=1):
    rows = _rows(devices)
    for key, row in rows.items():
        if key[0] != "logic" and not row:
            raise LayoutError(f"the {key[0]} domain has no {key[1]}mos; the floorplan needs both rows")

    def band(domain, flipped, members):
        n = [item for item in rows[(domain, "n")] if item.device.group in members]
        p = [item for item in rows[(domain, "p")] if item.device.group in members]
        made = Band(domain, Row(KINDS[(domain, "n")], n), Row(KINDS[(domain, "p")], p), flipped)
        _place(made, _groups(sorted(n + p, key=lambda item: devices.index(item.device))))
        return made

    # the rails alternate VDD and VSS only with an odd number of logic bands between rfb and rf
    groups = len(_groups(rows[("logic", "n")] + rows[("logic", "p")]))
    if logic % 2 == 0 or logic > groups:
        raise LayoutError(f"{logic} logic bands: give an odd number, at most the {groups} logic groups")

    # Every rfb band has an isolbox of its own with its pmos above it, and the rf bands share their
    # rails in turn, VPP above the first and VSS above the second.
    bands = [band("rfb", False, part) for part in _parts(devices, rows, "rfb", rfb)]
    for domain, count, first in (("logic", logic, True), ("rf", rf, False)):
        parts = _parts(devices, rows, domain, count)
        bands += [band(domain, (index % 2 == 0) == first, part) for index, part in enumerate(parts)]

    # nets in more than one channel, or on a rail's net, run on to a spine
    places = {}
    for index, made in enumerate(bands):
        for net, *_ in made.pins():
            places.setdefault(net, set()).add(index)
    rail_nets = {kind.rail for kind in KINDS.values()}
    wide = {net for net, found in places.items() if len(found) > 1 or net in rail_nets}
    for made in bands:
        _tracks(made, wide)

    # heights, from the first isolbox's outer edge up
    pockets, base, rail = [], 0.0, 0.0
    for made in bands:
        if made.domain != "rfb":
            rail = _stack_y(made, rail)
            continue
        made.rail_n = round(base + ISO_WELL + ISO_TAP_GAP + RAIL / 2, 6)
        made.n.side, made.p.side = 1, -1
        made.n.edge = round(made.rail_n + RAIL / 2 + RAIL_TO_ACTIV[True] + made.n.height, 6)
        made.track_y0 = round(made.n.edge + FIRST_TRACK, 6)
        top = round(made.track_y(made.count - 1) + ISO_TOP_GAP + ISO_WELL, 6)
        pockets.append((base, top))
        made.p.edge = round(top + ISO_TO_PMOS, 6)
        made.rail_p = round(made.p.edge + made.p.height + RAIL_TO_ACTIV[True] + RAIL / 2, 6)
        rail = made.rail_p
        # The next isolbox keeps the same distance from this pmos row's well as the one below it,
        # for the same NBL.b reason.
        base = made.p.far(ISO_TO_PMOS)
    last = bands[-1]
    if last.flipped:
        # a VSS rail on top, which the ring's n-well clears on its own
        height = last.rail_n + RAIL / 2
    else:
        height = last.rail_p + RAIL / 2 + TAP_NWELL + TOP_MARGIN

    rails = sorted({(made.rail_n, made.n.kind.rail) for made in bands}
                   | {(made.rail_p, made.p.kind.rail) for made in bands})

    # Spines, packed into columns by their vertical spans. A net that the rings tie stops on its
    # nearest rail; the rails of any other net are joined by its spine, which stops on each of them.
    stops, rail_stops = {}, {}
    for made in bands:
        for net, index in made.tracks.items():
            if net in wide:
                stops.setdefault(net, []).append(made.track_y(index))
    for net in rail_nets:
        own = [y for y, name in rails if name == net]
        if net in RING_NETS or len(own) < 2:
            if net in stops:
                middle = sum(stops[net]) / len(stops[net])
                rail_stops[net] = [min(own, key=lambda y: abs(y - middle))]
        else:
            stops.setdefault(net, [])
            rail_stops[net] = own
    start = max(_length(made) for made in bands) + SPINE_MARGIN
    columns, spines = [], {}

    def span(net):
        ys = stops[net] + rail_stops.get(net, [])
        return min(ys), max(ys)

    for net in sorted(stops, key=lambda name: (span(name), name)):
        low, high = span(net)
        for index, end in enumerate(columns):
            if end + SPINE_GAP <= low:
                columns[index] = high
                break
        else:
            columns.append(high)
            index = len(columns) - 1
        spines[net] = (round(start + index * SPINE_PITCH, 6), sorted(stops[net]), rail_stops.get(net, []))
    width = prims.on_grid(start + max(len(columns) - 1, 0) * SPINE_PITCH + RIGHT_MARGIN + 0.004)
    return Plan(bands, spines, rails, width, prims.on_grid(height + 0.004), pockets)


def _stack(canvas, x, y):
    """Metal1 to Metal3 on one spot; the Metal1 pad is long enough for the least area on its own."""
    canvas.rect("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    canvas.square("Via1", x, y, prims.VIA)
    canvas.rect("Metal2", x - 0.105, y - 0.35, x + 0.105, y + 0.35)
    canvas.square("Via2", x, y, prims.VIA)
    canvas.rect("Metal3", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def _vertical(canvas, layer, x, y1, y2):
    canvas.rect(layer, x - 0.105, min(y1, y2) - 0.145, x + 0.105, max(y1, y2) + 0.145)


def _draw_row(canvas, band, row, rail):
    """Devices, gate pads and the wires from each terminal to the rail or down to its track. An nmos
    row reaches its tracks on Metal1 and a pmos row on Metal3, so the two never cross in the channel."""
    side, nmos = row.side, row.kind.polarity == "n"
    for item in row.devices:
        device = item.device
        bottom = row.edge - item.finger if side > 0 else row.edge
        canvas.device(device.model, device.w, device.l, item.ng, item.x, bottom)
        far = row.edge - side * item.finger

        # gates joined by a poly bar to one pad beside the last column
        canvas.poly(item.gates[0][0], row.edge + side * BAR[0], item.pad, row.edge + side * BAR[1])
        pad_y = round(row.edge + side * PAD_Y, 6)
        canvas.gate_contact((item.pad - 0.065, item.pad + 0.065), pad_y, xc=item.pad,
                            metal=(0.21, 0.26) if nmos else (prims.PAD, 0.33))

        for net, x, what in item.pins():
            if what == "sd" and net == row.kind.rail:
                canvas.rect("Metal1", x - 0.08, min(far, rail), x + 0.08, max(far, rail))
                continue
            track = band.track_y(band.tracks[net])
            if nmos:
                start = pad_y - side * 0.13 if what == "gate" else row.edge - side * 0.1
                canvas.rect("Metal1", x - 0.105, min(start, track + side * 0.145), x + 0.105,
                            max(start, track + side * 0.145))
                canvas.square("Via1", x, track, prims.VIA)
            else:
                start = pad_y if what == "gate" else round(row.edge - side * 0.15, 6)
                _stack(canvas, x, start)
                _vertical(canvas, "Metal3", x, start, track)
                canvas.square("Via2", x, track, prims.VIA)


def _tracks_drawn(canvas, band, spines):
    """Metal2 tracks, each net's from its first pin to its last or to its spine; returns where each lies."""
    spans = {}
    for net, x, *_ in band.pins():
        spans.setdefault(net, []).append(x)
    drawn = {}
    for net, xs in spans.items():
        y = band.track_y(band.tracks[net])
        high = spines[net][0] if net in spines else _track_end(min(xs), max(xs))
        x1, x2 = min(xs) - TRACK_END, high + TRACK_END
        canvas.rect("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)
        drawn[net] = (x1, x2, y)
    return drawn


def _well_edges(rows):
    return [y for row in rows for y in (row.edge + row.side * NWELL_OVER[row.kind.thick],
                                        row.far(NWELL_OVER[row.kind.thick]))]


def _well(canvas, rows, width):
    """The n-well of the pmos rows on one VDD rail, across the whole width so that it merges with the
    ring's."""
    edges = _well_edges(rows)
    canvas.rect("NWell", 0.0, min(edges), width, max(edges))


def _activ_right(row):
    return max(item.x + item.width for item in row.devices)


def _box(row, over_x, over_y, channel=None):
    """x1, y1, x2, y2 of a row's active areas grown by the margins; channel, if given, on that side"""
    channel = over_y if channel is None else channel
    ys = (row.edge + row.side * channel, row.far(over_y))
    return (row.left - over_x, min(ys), _activ_right(row) + over_x, max(ys))


def _isolbox(canvas, width, bottom, top):
    """The kit's isolbox from bottom to top across the cell, with contacts and Metal1 all round its
    n ring."""
    lib = prims.library()
    declaration = lib.layout().pcell_declaration("isolbox")
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update({"l": f"{width:g}u", "w": f"{round(top - bottom, 6):g}u", "wellwidth": f"{ISO_WELL:g}u"})
    cell = canvas.layout.create_cell("isolbox", "SG13_dev", values)
    if cell is None:
        raise kit.KitError("the SG13_dev PCell isolbox could not be made")
    trans = db.Trans(prims._dbu(ISO_WELL), prims._dbu(bottom + ISO_WELL))
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    middle = (ISO_ACTIV[0] + ISO_ACTIV[1]) / 2
    low, high = bottom + middle, top - middle
    hole = (middle + prims.STRIP / 2, low + prims.STRIP / 2, width - middle - prims.STRIP / 2,
            high - prims.STRIP / 2)
    prims._frame(canvas, "Metal1", hole, prims.STRIP)
    corners = [(middle, low), (width - middle, low), (width - middle, high), (middle, high)]
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        count = max(int((abs(bx - ax) + abs(by - ay)) // prims.CONT_PITCH), 1)
        for index in range(count):
            share = index / count
            canvas.square("Cont", prims._snap(ax + (bx - ax) * share), prims._snap(ay + (by - ay) * share), prims.CONT)


def draw_core(plan):
    canvas = prims.Canvas(CORE)
    width, height = plan.width, plan.height
    rf = [band for band in plan.bands if band.domain == "rf"]

    def vpp_rows(y):
        return [band.p for band in rf if band.rail_p == y]

    # devices and their wires
    for band in plan.bands:
        _draw_row(canvas, band, band.n, band.rail_n)
        _draw_row(canvas, band, band.p, band.rail_p)
    tracks = [_tracks_drawn(canvas, band, plan.spines) for band in plan.bands]

    # spines
    for net, (x, ys, rails) in plan.spines.items():
        ends = ys + rails
        _vertical(canvas, "Metal3", x, min(ends), max(ends))
        for y in ys:
            canvas.square("Via2", x, y, prims.VIA)
        for y in rails:
            _stack(canvas, x, y)

    # rails; VNN and VPP are taps of their own wells
    for y, net in plan.rails:
        if net == "VNN":
            inner = ISO_WELL + ISO_TAP_GAP
            prims._tap(canvas, "p", inner, width - inner, y)
        elif net == "VPP":
            rows = vpp_rows(y)
            left = min(row.left for row in rows)
            prims._tap(canvas, "n", left, max(_activ_right(row) for row in rows), y)
            if net in plan.spines:
                canvas.rect("Metal1", left, y - RAIL / 2, plan.spines[net][0] + 0.225, y + RAIL / 2)
        else:
            canvas.rect("Metal1", 0.0, y - RAIL / 2, width, y + RAIL / 2)

    # wells
    for y, net in plan.rails:
        if net == "VDD":
            rows = [band.p for band in plan.bands if band.rail_p == y]
            _well(canvas, rows, width)
        elif net == "VPP":
            rows = vpp_rows(y)
            edges = _well_edges(rows) + [y - RAIL / 2 - TAP_NWELL, y + RAIL / 2 + TAP_NWELL]
            x1 = min(row.left for row in rows) - NWELL_OVER[True]
            x2 = max(max(_activ_right(row), row.right) for row in rows) + NWELL_OVER[True]
            canvas.rect("NWell", x1, min(edges), x2, max(edges))
    for bottom, top in plan.pockets:
        _isolbox(canvas, width, bottom, top)

    # implants and thick oxide
    for band in plan.bands:
        row = band.p
        over_x, over_y = PSD_OVER[row.kind.thick]
        canvas.rect("pSD", *_box(row, over_x, over_y, channel=0.45))
    # one oxide over every rf band, so that their shared rails need no gaps in it
    rf_box = [_box(row, TGO_OVER[row.kind.polarity], TGO_OVER[row.kind.polarity])
              for band in rf for row in (band.n, band.p)]
    canvas.rect("ThickGateOx", min(box[0] for box in rf_box), min(box[1] for box in rf_box),
                max(box[2] for box in rf_box), max(box[3] for box in rf_box))
    for band in plan.bands:
        if band.domain == "rfb":
            for row in (band.n, band.p):
                canvas.rect("ThickGateOx", *_box(row, TGO_OVER[row.kind.polarity], TGO_OVER[row.kind.polarity]))

    canvas.boundary(0.0, 0.0, width, height)
    return canvas, tracks


def draw(devices, logic_bands=None, rf_bands=None, rfb_bands=None):
    """The generator's top cell: the core inside its tap ring, strapped to the rings, with its ports."""
    found = plan(devices, logic_bands, rf_bands, rfb_bands)
    core, tracks = draw_core(found)
    ring = prims.tapring(core, kind="both")
    top = ring.canvas
    top.cell.name = NAME
    top.name = ring.name = NAME

    # straps from the rails to the rings: VDD on Metal1, VSS on Metal2 over the n ring
    _, (nx1, _, nx2, _) = ring.ports["VDD"]
    _, (px1, _, px2, _) = ring.ports["VSS"]
    width = found.width
    for y, net in found.rails:
        if net == "VDD":
            top.rect("Metal1", nx1 + prims.STRIP / 2, y - RAIL / 2, 0.3, y + RAIL / 2)
            top.rect("Metal1", width - 0.3, y - RAIL / 2, nx2 - prims.STRIP / 2, y + RAIL / 2)
        elif net == "VSS":
            for inner, outer in ((0.4, px1 + prims.STRIP / 2), (width - 0.4, px2 - prims.STRIP / 2)):
                top.via1(inner, y, m2=(0.29, 0.21))
                top.via1(outer, y, m1=(0.21, 0.29), m2=(0.29, 0.21))
                top.rect("Metal2", min(inner, outer) - 0.145, y - 0.105, max(inner, outer) + 0.145, y + 0.105)

    # each isolbox's n ring, tied by metal as well as by its well
    middle = (ISO_ACTIV[0] + ISO_ACTIV[1]) / 2
    for bottom, high in found.pockets:
        y = prims.on_grid((bottom + high) / 2)
        top.rect("Metal1", nx1 + prims.STRIP / 2, y - RAIL / 2, middle, y + RAIL / 2)
        top.rect("Metal1", width - middle, y - RAIL / 2, nx2 - prims.STRIP / 2, y + RAIL / 2)

    # ports and probes
    where = {}
    for drawn in tracks:
        for net, place in drawn.items():
            where.setdefault(net, place)
    rails = {}
    for y, net in found.rails:
        rails.setdefault(net, y)
    for net in refresh_gen.PORTS:
        if net in ("VDD", "VSS"):
            continue
        if net == "VPP":
            x = min(band.p.left for band in found.bands if band.domain == "rf" and band.rail_p == rails[net])
            top.port(net, "Metal1", x, rails[net] - RAIL / 2, x + 1.0, rails[net] + RAIL / 2)
        elif net == "VNN":
            x = ISO_WELL + ISO_TAP_GAP
            top.port(net, "Metal1", x, rails[net] - RAIL / 2, x + 1.0, rails[net] + RAIL / 2)
        elif net in where:
            x1, x2, y = where[net]
            top.port(net, "Metal2", x1, y - TRACK / 2, min(x2, x1 + 0.6), y + TRACK / 2)
        else:
            raise LayoutError(f"port {net} reaches no device")
    for net in PROBES:
        if net not in where:
            raise LayoutError(f"the probed net {net} reaches no track")
        x1, x2, y = where[net]
        top.label(net, "Metal2", (x1 + min(x2, x1 + 0.6)) / 2, y)
    return ring, found


def build(sizes_path, out):
    devices = refresh_gen.devices(refresh_gen.load(sizes_path))
    ring, found = draw(devices)
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    ring.canvas.layout.write(str(path))
    return path, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.cells.refresh_gen",
                                     description="Draw the refresh generator inside its tap ring.")
    parser.add_argument("--sizes", default="sizes/refresh_gen.json")
    parser.add_argument("--out", default="build/refresh_gen.gds")
    args = parser.parse_args(argv)
    try:
        path, _ = build(args.sizes, args.out)
    except (refresh_gen.GenError, kit.KitError, LayoutError) as error:
        print(f"refresh_gen: error: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
