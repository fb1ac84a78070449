"""Layout of the blocked-feedback 11T cell, drawn from sizes/*.json."""

import argparse
import sys
from pathlib import Path

from .. import kit, prims, sizes

# column lines on Metal3, row lines on Metal2, rails on Metal1
WIDTH = 5.64
HEIGHT = 4.27
LEFT = 0.20

# rows of the floorplan, in um from the VSS rail
NMOS_Y = 0.73
BOTTOM_PAD_Y = 0.44
CHANNEL_N_Y = 1.95
D_TRACK = (2.27, 2.48)
CHANNEL_P_Y = 2.765
PMOS_TOP = 3.55
TOP_PAD_Y = 3.835
WL_LINE = (0.34, 0.54)
WLB_LINE = (3.96, 4.16)
A2_LINE = (0.80, 1.00)
A1_LINE = (3.20, 3.40)
A1_LOW = (2.98, 3.18)
NWELL_Y = 2.31
TGO = (3.83, 0.44, 6.15, 3.83)
M8_Y = 0.96
M5_Y = 2.91


class LayoutError(ValueError):
    """Sizes that this floorplan can't draw."""


def _equal(devices, names, what):
    widths = {devices[name]["w"] / devices[name]["fingers"] for name in names}
    lengths = {devices[name]["l"] for name in names}
    if len(widths) != 1 or len(lengths) != 1:
        listed = ", ".join(f"{name} {devices[name]['w']:g}/{devices[name]['l']:g}" for name in names)
        raise LayoutError(f"{what} share diffusion, so their fingers must be equal: {listed}")
    return widths.pop(), lengths.pop()


# what the floorplan holds, in um
LIMITS = {
    "M1": (0.30, 0.90),
    "M4, M11, M10 and M7": (0.75, 0.90),
    "M2 and M3": (0.30, 0.50),
    "M9 and M6": (0.40, 0.50),
    "M8 width": (0.30, 0.70),
    "M8 length": (0.45, 0.75),
    "M5 width": (0.30, 0.30),
    "M5 length": (0.40, 0.40),
}
THIN_L = 0.13


def check(devices):
    """Refuse sizes that this floorplan can't draw, before anything is drawn."""
    for name in ("M1", "M2", "M3", "M4", "M6", "M7", "M9", "M10", "M11"):
        if abs(devices[name]["l"] - THIN_L) > 1e-9:
            raise LayoutError(f"{name}: the floorplan aligns the thin gates for l = {THIN_L:g} um, "
                              f"not {devices[name]['l']:g}")
    if devices["M9"]["fingers"] != 2:
        raise LayoutError("M9 is drawn as two fingers beside M6; set its fingers to 2")
    for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M10", "M11"):
        if devices[name]["fingers"] != 1:
            raise LayoutError(f"{name} is drawn with one finger, not {devices[name]['fingers']}")
    _equal(devices, ("M4", "M11", "M10", "M7"), "M4, M11, M10 and M7")
    _equal(devices, ("M2", "M3"), "M2 and M3")
    _equal(devices, ("M9", "M6"), "M9 and M6")
    held = {
        "M1": devices["M1"]["w"],
        "M4, M11, M10 and M7": devices["M4"]["w"],
        "M2 and M3": devices["M2"]["w"],
        "M9 and M6": devices["M6"]["w"],
        "M8 width": devices["M8"]["w"],
        "M8 length": devices["M8"]["l"],
        "M5 width": devices["M5"]["w"],
        "M5 length": devices["M5"]["l"],
    }
    for what, value in held.items():
        low, high = LIMITS[what]
        if not low - 1e-9 <= value <= high + 1e-9:
            span = f"{low:g} um" if low == high else f"{low:g} to {high:g} um"
            raise LayoutError(f"{what}: {value:g} um (per finger) is outside the {span} that the floorplan holds")


def draw(devices, name="hard11t"):
    canvas = prims.Canvas(name)
    c = canvas

    # device rows
    check(devices)
    nfinger, nl = _equal(devices, ("M4", "M11", "M10", "M7"), "M4, M11, M10 and M7")
    pa_finger, pal = _equal(devices, ("M2", "M3"), "M2 and M3")
    pb_finger, pbl = _equal(devices, ("M9", "M6"), "M9 and M6")

    m1 = devices["M1"]
    access = c.device(m1["type"], m1["w"], m1["l"], 1, LEFT, NMOS_Y)
    nstack = c.device("sg13_lv_nmos", round(4 * nfinger, 6), nl, 4, access.activ[1] + 0.21, NMOS_Y)
    pair_a = c.device("sg13_lv_pmos", round(2 * pa_finger, 6), pal, 2, LEFT, PMOS_TOP - pa_finger)
    pb_x = nstack.gates[2][0] - 0.85
    pair_b = c.device("sg13_lv_pmos", round(3 * pb_finger, 6), pbl, 3, pb_x, PMOS_TOP - pb_finger)
    nmos_top = nstack.y2
    pmos_bottom = pair_b.y1
    m8, m5 = devices["M8"], devices["M5"]
    refresh_n = c.device(m8["type"], m8["w"], m8["l"], 1, TGO[0] + 0.27, M8_Y)
    refresh_p = c.device(m5["type"], m5["w"], m5["l"], 1, TGO[0] + 0.62, M5_Y)

    # wells, implants and taps
    c.rect("NWell", LEFT - 0.31, NWELL_Y, TGO[2], HEIGHT + 0.39)
    c.rect("ThickGateOx", *TGO)
    # pSD runs to the left edge, where the mirrored neighbour's joins it
    c.rect("pSD", 0.0, pair_a.y1 - 0.30, LEFT, pair_a.y2 + 0.30)
    for y, kind in ((0.0, "p"), (HEIGHT, "n")):
        prims._tap(c, kind, 0.0, WIDTH, y)

    # gate joins
    x_d = nstack.gates[2]
    c.poly(x_d[0], nmos_top, x_d[1], pmos_bottom)
    c.poly(pair_b.gates[0][0], PMOS_TOP + 0.12, pair_b.gates[1][1], PMOS_TOP + 0.25)
    # lone Metal1 pads are widened to the least Metal1 area
    for gate in (access.gates[0], nstack.gates[3]):
        xc = sum(gate) / 2
        c.gate_contact(gate, BOTTOM_PAD_Y, metal=(0.55, 0.21))
        c.via1(xc, BOTTOM_PAD_Y)
    for gate in (nstack.gates[0], nstack.gates[1], nstack.gates[2]):
        c.poly(gate[0], nmos_top, gate[1], CHANNEL_N_Y)
        c.gate_contact(gate, CHANNEL_N_Y, metal=(0.33, 0.28))
    xc = sum(nstack.gates[0]) / 2
    c.rect("Metal1", 1.00, CHANNEL_N_Y - 0.14, xc, CHANNEL_N_Y + 0.14)
    for gate in (pair_a.gates[0], pair_b.gates[2]):
        xc = sum(gate) / 2
        c.gate_contact(gate, TOP_PAD_Y, metal=(0.55, 0.21))
        c.via1(xc, TOP_PAD_Y)
        c.rect("Metal2", xc - 0.145, TOP_PAD_Y, xc + 0.145, WLB_LINE[1])
    gate = pair_a.gates[1]
    c.poly(gate[0], CHANNEL_P_Y, gate[1], pair_a.y1)
    c.gate_contact(gate, CHANNEL_P_Y)

    # WL and WLB
    c.rect("Metal2", 0.0, WL_LINE[0], WIDTH, WL_LINE[1])
    c.rect("Metal2", 0.0, WLB_LINE[0], WIDTH, WLB_LINE[1])
    c.port("WL", "Metal2", 0.0, WL_LINE[0], WIDTH, WL_LINE[1])
    c.port("WLB", "Metal2", 0.0, WLB_LINE[0], WIDTH, WLB_LINE[1])

    # VSS and VDD
    x = nstack.sd[2]
    c.rect("Metal1", x - 0.08, 0.0, x + 0.08, nmos_top)
    for x in (pair_a.sd[2], pair_b.sd[1]):
        c.rect("Metal1", x - 0.08, pair_a.y1, x + 0.08, HEIGHT)
    c.port("VSS", "Metal1", 0.0, -0.15, WIDTH, 0.15)
    c.port("VDD", "Metal1", 0.0, HEIGHT - 0.15, WIDTH, HEIGHT + 0.15)

    # BL
    x = access.sd[0]
    c.rect("Metal1", x - 0.08, access.y1, x + 0.08, 1.335)
    c.stack13(x, 1.23)
    x = pair_a.sd[0]
    c.rect("Metal1", x - 0.08, 2.945, x + 0.08, pair_a.y2)
    c.stack13(x, 3.05)
    c.rect("Metal3", x - 0.1, 0.0, x + 0.1, HEIGHT)
    c.port("BL", "Metal3", x - 0.1, 0.0, x + 0.1, HEIGHT)

    # d
    x_n, x_s = access.sd[1], nstack.sd[0]
    c.rect("Metal1", x_n - 0.08, 0.78, x_s + 0.08, 0.98)
    c.via1(x_n, 0.92)
    c.via1(x_n, sum(D_TRACK) / 2)
    x_p = pair_a.sd[1]
    c.rect("Metal1", x_p - 0.08, CHANNEL_P_Y + 0.105 + 0.18, x_p + 0.08, pair_a.y2)
    c.via1(x_p, pair_a.y1 + 0.15)
    c.rect("Metal2", x_n - 0.1, 0.815, x_n + 0.1, pair_a.y1 + 0.255)
    x_g = sum(x_d) / 2
    c.rect("Metal1", x_n - 0.145, D_TRACK[0], x_g + 0.145, D_TRACK[1])
    c.rect("Metal1", x_g - 0.145, CHANNEL_N_Y - 0.105, x_g + 0.145, D_TRACK[1])
    c.label("d", "Metal1", (x_n + x_g) / 2, sum(D_TRACK) / 2)

    # a2
    x_g = sum(nstack.gates[0]) / 2
    c.via1(x_g, CHANNEL_N_Y)
    c.rect("Metal2", x_g - 0.1, A2_LINE[0], x_g + 0.1, CHANNEL_N_Y + 0.105)
    x_m8 = refresh_n.sd[0]
    c.rect("Metal2", x_g - 0.1, A2_LINE[0], x_m8 + 0.145, A2_LINE[1])
    c.via1(nstack.sd[4], sum(A2_LINE) / 2 - 0.005)
    c.via1(x_m8, refresh_n.y1 + 0.15)
    c.rect("Metal1", x_m8 - 0.08, 0.45, x_m8 + 0.08, refresh_n.y1)
    c.rect("Metal2", x_m8 - 0.145, A2_LINE[0], x_m8 + 0.145, refresh_n.y1 + 0.255)
    c.label("a2", "Metal2", (x_g + x_m8) / 2, sum(A2_LINE) / 2)

    # WCT
    x_g = sum(nstack.gates[1]) / 2
    c.stack13(x_g, CHANNEL_N_Y)
    c.rect("Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)
    c.port("WCT", "Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)

    # db
    x = nstack.sd[3]
    c.via1(x, 1.36)
    c.via1(x, CHANNEL_P_Y)
    c.rect("Metal2", x - 0.1, 1.36, x + 0.1, CHANNEL_P_Y)
    strap = (CHANNEL_P_Y - 0.105, CHANNEL_P_Y + 0.105)
    for index in (0, 2):
        xs = pair_b.sd[index]
        c.rect("Metal1", xs - 0.08, strap[0], xs + 0.08, pmos_bottom)
    x_m5 = refresh_p.sd[0]
    c.rect("Metal1", pair_b.sd[0] - 0.08, strap[0], x_m5 + 0.08, strap[1])
    c.rect("Metal1", x_m5 - 0.08, strap[0], x_m5 + 0.08, refresh_p.y1)
    x_m8 = refresh_n.sd[1]
    c.rect("Metal1", x_m8 - 0.08, refresh_n.y2, x_m8 + 0.08, D_TRACK[1])
    c.rect("Metal1", x_m5 - 0.08, D_TRACK[0], x_m8 + 0.08, D_TRACK[1])
    c.rect("Metal1", x_m5 - 0.08, D_TRACK[0], x_m5 + 0.08, strap[1])
    c.label("db", "Metal1", (pair_b.sd[0] + x_m5) / 2, CHANNEL_P_Y)

    # a1
    x_g = sum(pair_a.gates[1]) / 2
    x_v = pair_a.sd[2]
    c.rect("Metal1", x_g - 0.145, strap[0], x_v + 0.145, strap[1])
    c.via1(x_v, CHANNEL_P_Y)
    c.rect("Metal2", x_v - 0.1, CHANNEL_P_Y, x_v + 0.1, A1_LINE[1])
    x_sd = pair_b.sd[3]
    c.rect("Metal2", x_v - 0.1, A1_LINE[0], x_sd + 0.145, A1_LINE[1])
    c.via1(x_sd, sum(A1_LINE) / 2 - 0.03)
    x_m5 = refresh_p.sd[1]
    c.rect("Metal2", x_sd - 0.145, A1_LOW[0], x_sd + 0.145, A1_LINE[1])
    c.rect("Metal2", x_sd - 0.145, A1_LOW[0], x_m5 + 0.145, A1_LOW[1])
    c.via1(x_m5, sum(A1_LOW) / 2)
    c.rect("Metal1", x_m5 - 0.08, D_TRACK[1] + 0.18, x_m5 + 0.08, refresh_p.y1)
    c.label("a1", "Metal2", (x_sd + x_m5) / 2, sum(A1_LOW) / 2)

    # RF and RFB
    gate = refresh_n.gates[0]
    c.poly(gate[0], refresh_n.y2, gate[1], CHANNEL_N_Y)
    x_g, _ = c.gate_contact(gate, CHANNEL_N_Y)
    x_rf = refresh_n.sd[0]
    c.rect("Metal1", x_rf - 0.145, CHANNEL_N_Y - 0.105, x_g + 0.145, CHANNEL_N_Y + 0.105)
    c.stack13(x_rf, CHANNEL_N_Y)
    c.rect("Metal3", x_rf - 0.1, 0.0, x_rf + 0.1, HEIGHT)
    c.port("RF", "Metal3", x_rf - 0.1, 0.0, x_rf + 0.1, HEIGHT)
    gate = refresh_p.gates[0]
    y_rfb = 3.56
    c.poly(gate[0], refresh_p.y2, gate[1], y_rfb)
    x_g, _ = c.gate_contact(gate, y_rfb)
    c.rect("Metal1", 4.60, y_rfb - 0.105, x_g + 0.145, y_rfb + 0.105)
    c.stack13(x_g, y_rfb, m2=(0.5, prims.PAD))
    c.rect("Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)
    c.port("RFB", "Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)

    c.boundary(0.0, 0.0, WIDTH, HEIGHT)
    return canvas


def build(sizes_path, out):
    devices = sizes.load(sizes_path)
    canvas = draw(devices)
    return canvas.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.cells.hard11t", description="Draw the hard11t layout.")
    parser.add_argument("--sizes", default="sizes/default.json")
    parser.add_argument("--out", default="build/hard11t.gds")
    args = parser.parse_args(argv)
    try:
        path = build(args.sizes, args.out)
    except (sizes.SizeError, kit.KitError, LayoutError) as error:
        print(f"hard11t: error: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
