"""Layout of the blocked-feedback 11T cell, drawn from sizes/*.json."""

import argparse
import sys
from pathlib import Path

from .. import kit, prims, sizes
from ..prims import on_grid

# column lines on Metal3, row lines on Metal2, rails on Metal1
WIDTH = 5.39
HEIGHT = 4.57
LEFT = 0.20

# rows of the floorplan, in um from the VSS rail
NMOS_Y = 0.73
BOTTOM_PAD_Y = 0.44
CHANNEL_N_Y = 2.25
D_TRACK = (2.57, 2.78)
CHANNEL_P_Y = 3.065
PMOS_TOP = 3.85
TOP_PAD_Y = 4.135
WL_LINE = (0.34, 0.54)
WLB_LINE = (4.26, 4.46)
A2_LINE = (0.80, 1.00)
A1_LINE = (3.50, 3.70)
NWELL_Y = 2.61

# the thick-oxide column: M8 upright, M5 turned above it, and the n-well stepped down over it so
# that M5 sits 0.62 um inside the well and M8 0.62 um outside
TGO = (3.83, -0.3, WIDTH + 0.5, HEIGHT + 0.3)
TAP_END = 3.56
THICK_X = 4.10
M8_Y = 0.73
THICK_NWELL_Y = 2.35
M5_X = 4.45
M5_Y = 2.97
DB_X = 3.715
RFB_X = 4.12
RFB_Y = 3.09
A1_JOG = (3.59, 3.80)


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
    "M1": (0.30, 1.20),
    "M4, M11, M10 and M7": (0.75, 1.20),
    "M2 and M3": (0.30, 0.50),
    "M9 and M6": (0.40, 0.50),
    "M8 width": (0.30, 1.00),
    "M8 length": (0.45, 0.50),
    "M5 width": (0.30, 0.60),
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
    refresh_n = c.device(m8["type"], m8["w"], m8["l"], 1, THICK_X, M8_Y)
    # M5 is turned, so that the n-well's 0.62 um around it runs along the column, not across it
    refresh_p = c.turned_device(m5["type"], m5["w"], m5["l"], M5_X, M5_Y)
    # M5's pSD runs to the right edge, where the mirrored neighbour's joins it
    c.rect("pSD", refresh_p.activ[1], refresh_p.y1 - 0.18, WIDTH, refresh_p.y2 + 0.18)

    # wells, implants and taps
    c.rect("NWell", LEFT - 0.31, NWELL_Y, TGO[2], HEIGHT + 0.39)
    c.rect("NWell", TGO[0], THICK_NWELL_Y, TGO[2], NWELL_Y)
    c.rect("ThickGateOx", *TGO)
    # pSD runs to the left edge, where the mirrored neighbour's joins it
    c.rect("pSD", 0.0, pair_a.y1 - 0.30, LEFT, pair_a.y2 + 0.30)
    # the tap strips stop short of the thick oxide, which runs on into the mirrored rows, and their
    # rails run on
    for y, kind in ((0.0, "p"), (HEIGHT, "n")):
        prims._tap(c, kind, 0.0, TAP_END, y)
        c.rect("Metal1", TAP_END, y - 0.15, WIDTH, y + 0.15)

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
    c.via1(x_m8, sum(A2_LINE) / 2, m1=(prims.PAD, 0.33))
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
    # into the thick column along the d track, then up M8's drain to M5's lower row
    c.rect("Metal1", pair_b.sd[0] - 0.08, strap[0], DB_X + 0.08, strap[1])
    c.rect("Metal1", DB_X - 0.08, D_TRACK[0], DB_X + 0.08, strap[1])
    x_m8 = refresh_n.sd[1]
    c.rect("Metal1", DB_X - 0.08, D_TRACK[0], x_m8 + 0.08, D_TRACK[1])
    c.rect("Metal1", x_m8 - 0.08, refresh_n.y2, x_m8 + 0.08, refresh_p.sd[0] + 0.08)
    c.rect("Metal1", refresh_p.activ[0], refresh_p.sd[0] - 0.08, x_m8 + 0.08, refresh_p.sd[0] + 0.08)
    c.label("db", "Metal1", (pair_b.sd[0] + DB_X) / 2, CHANNEL_P_Y)

    # a1
    x_g = sum(pair_a.gates[1]) / 2
    x_v = pair_a.sd[2]
    c.rect("Metal1", x_g - 0.145, strap[0], x_v + 0.145, strap[1])
    c.via1(x_v, CHANNEL_P_Y)
    c.rect("Metal2", x_v - 0.1, CHANNEL_P_Y, x_v + 0.1, A1_LINE[1])
    x_sd = pair_b.sd[3]
    c.rect("Metal2", x_v - 0.1, A1_LINE[0], A1_JOG[1], A1_LINE[1])
    c.via1(x_sd, sum(A1_LINE) / 2 - 0.03)
    # over the RFB pad to M5's upper row
    x_m5, y_m5 = refresh_p.activ[0] + 0.23, refresh_p.sd[1]
    c.rect("Metal2", A1_JOG[0], A1_LINE[0], A1_JOG[1], y_m5 + 0.105)
    c.rect("Metal2", A1_JOG[0], y_m5 - 0.105, x_m5 + 0.145, y_m5 + 0.105)
    c.via1(x_m5, y_m5, m1=(0.45, 0.21))
    c.label("a1", "Metal2", (A1_JOG[1] + x_m5) / 2, y_m5)

    # RF and RFB
    gate = refresh_n.gates[0]
    c.poly(gate[0], refresh_n.y2, gate[1], CHANNEL_N_Y)
    x_g, _ = c.gate_contact(gate, CHANNEL_N_Y)
    # the pad grows leftwards to the least Metal1 area, clear of the d track and M8's drain
    c.rect("Metal1", x_g - 0.265, CHANNEL_N_Y - 0.125, x_g + 0.145, CHANNEL_N_Y + 0.125)
    c.stack13(x_g, CHANNEL_N_Y)
    c.rect("Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)
    c.port("RF", "Metal3", x_g - 0.1, 0.0, x_g + 0.1, HEIGHT)

    # M5's gate pad is on its left, and the via stack below it, clear of the a1 jog
    gate = refresh_p.gates[0]
    y_g = on_grid(sum(gate) / 2)
    x_pad = refresh_p.activ[0] - 0.22
    c.poly(x_pad, gate[0], refresh_p.activ[0], gate[1])
    c.gate_contact((x_pad - 0.065, x_pad + 0.065), y_g, xc=x_pad)
    c.rect("Metal1", RFB_X - 0.105, RFB_Y, RFB_X + 0.105, y_g + 0.105)
    c.rect("Metal1", RFB_X - 0.105, y_g - 0.105, x_pad, y_g + 0.105)
    c.stack13(RFB_X, RFB_Y, m2=(0.5, prims.PAD))
    c.rect("Metal3", RFB_X - 0.1, 0.0, RFB_X + 0.1, HEIGHT)
    c.port("RFB", "Metal3", RFB_X - 0.1, 0.0, RFB_X + 0.1, HEIGHT)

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
