"""Layout of the unhardened 6T peer, drawn from sizes/sram6t.json under ordinary logic rules."""

import argparse
import sys

from .. import kit, prims, sizes

# bitlines on Metal3, the wordline on Metal2, rails on Metal1
LEFT = 0.25
GAP = 0.21
HEIGHT = 3.30

# rows of the floorplan, in um from the VSS rail
NMOS_Y = 0.73
BOTTOM_PAD_Y = 0.44
WL_LINE = (0.34, 0.54)
# the nmos drains meet the access devices on this Metal1 bar, and the bitline vias sit beside it
BAR_Y = 0.93
BITLINE_Y = 1.02
DRAIN_VIA_Y = 1.03
# gate pads between the rows: the db gates (M3, M4) low, the d gates (M5, M6) high
DB_GATE_Y = 1.65
D_GATE_Y = 2.04
PMOS_Y = 2.325
NWELL_Y = 1.83

THIN_L = 0.13
# the pull-up gates are longer than the nmos gates below them, and their poly steps across
PULL_UP_L_MAX = 0.26


class LayoutError(ValueError):
    """Sizes that this floorplan can't draw."""


def check(devices):
    """Refuse sizes that this floorplan can't draw, before anything is drawn."""
    for name, device in devices.items():
        if name not in ("M3", "M5") and abs(device["l"] - THIN_L) > 1e-9:
            raise LayoutError(f"{name}: the floorplan aligns the nmos gates for l = {THIN_L:g} um, "
                              f"not {device['l']:g}")
        if device["fingers"] != 1:
            raise LayoutError(f"{name} is drawn with one finger, not {device['fingers']}")
    for pair, what in ((("M1", "M2"), "access devices"), (("M4", "M6"), "pull-down devices"),
                       (("M3", "M5"), "pull-up devices")):
        first, second = ((devices[name]["w"], devices[name]["l"]) for name in pair)
        if abs(first[0] - second[0]) > 1e-9 or abs(first[1] - second[1]) > 1e-9:
            raise LayoutError(f"{pair[0]} and {pair[1]}: the {what} share one PCell or mirror each other, so their "
                              f"sizes must be equal, not {first[0]:g}/{first[1]:g} and {second[0]:g}/{second[1]:g} um")
    # the kit's PCells draw devices narrower than 0.3 um with a widened contact end, which this
    # floorplan has no room for
    limits = {"M1": (0.30, 0.60), "M4": (0.30, 0.60), "M3": (0.30, 0.30)}
    for name, (low, high) in limits.items():
        width = devices[name]["w"]
        if not low - 1e-9 <= width <= high + 1e-9:
            span = f"{low:g} um" if low == high else f"{low:g} to {high:g} um"
            raise LayoutError(f"{name}: {width:g} um is outside the {span} that the floorplan holds")
    length = devices["M3"]["l"]
    if not THIN_L - 1e-9 <= length <= PULL_UP_L_MAX + 1e-9:
        raise LayoutError(f"M3 and M5: length {length:g} um is outside the {THIN_L:g} to {PULL_UP_L_MAX:g} um "
                          "that the floorplan holds")


def draw(devices, name="sram6t"):
    check(devices)
    c = prims.Canvas(name)

    # devices: access M1, the pull-down pair M4 and M6 sharing VSS, access M2; the pull-up pair
    # M3 and M5 sharing VDD above the pull-downs, gate over gate
    m1, m4, m3 = devices["M1"], devices["M4"], devices["M3"]
    access_left = c.device(m1["type"], m1["w"], m1["l"], 1, LEFT, NMOS_Y)
    pull_x = access_left.activ[1] + GAP
    pull_down = c.device(m4["type"], round(2 * m4["w"], 6), m4["l"], 2, pull_x, NMOS_Y)
    pull_up = c.device(m3["type"], round(2 * m3["w"], 6), m3["l"], 2, pull_x, PMOS_Y)
    access_right = c.device(m1["type"], m1["w"], m1["l"], 1, pull_down.activ[1] + GAP, NMOS_Y)
    width = round(access_right.activ[1] + LEFT, 6)

    # wells and taps, shared with the mirrored rows above and below
    c.rect("NWell", 0.0, NWELL_Y, width, HEIGHT + 0.39)
    for y, kind in ((0.0, "p"), (HEIGHT, "n")):
        prims._tap(c, kind, 0.0, width, y)
    c.port("VSS", "Metal1", 0.0, -0.15, width, 0.15)
    c.port("VDD", "Metal1", 0.0, HEIGHT - 0.15, width, HEIGHT + 0.15)
    x = pull_down.sd[1]
    c.rect("Metal1", x - 0.08, 0.0, x + 0.08, pull_down.y2)
    x = pull_up.sd[1]
    c.rect("Metal1", x - 0.08, pull_up.y1, x + 0.08, HEIGHT)

    # WL
    c.rect("Metal2", 0.0, WL_LINE[0], width, WL_LINE[1])
    c.port("WL", "Metal2", 0.0, WL_LINE[0], width, WL_LINE[1])
    for device in (access_left, access_right):
        xc = prims.on_grid(sum(device.gates[0]) / 2)
        c.gate_contact(device.gates[0], BOTTOM_PAD_Y, metal=(0.55, 0.21))
        c.via1(xc, BOTTOM_PAD_Y)

    # BL and BLB
    for device, index, port in ((access_left, 0, "BL"), (access_right, 1, "BLB")):
        x = device.sd[index]
        c.stack13(x, BITLINE_Y)
        c.rect("Metal3", x - 0.1, 0.0, x + 0.1, HEIGHT)
        c.port(port, "Metal3", x - 0.1, 0.0, x + 0.1, HEIGHT)

    # d and db: the access device's inner side joins the drains on a Metal1 bar, and a Metal2
    # line takes them up to the pull-up's drain
    gates = {"db": pull_down.gates[0], "d": pull_down.gates[1]}
    y_top = pull_up.y1 + (pull_up.y2 - pull_up.y1) / 2
    for node, inner, column in (("d", access_left.sd[1], 0), ("db", access_right.sd[0], 2)):
        x, x_up = pull_down.sd[column], pull_up.sd[column]
        c.rect("Metal1", min(inner, x) - 0.08, BAR_Y - 0.105, max(inner, x) + 0.08, BAR_Y + 0.105)
        c.via1(x, DRAIN_VIA_Y)
        # the pull-up's narrow drain needs a wider pad for the least Metal1 area
        c.via1(x_up, y_top, m1=(0.45, 0.21))
        c.rect("Metal2", x - 0.1, DRAIN_VIA_Y, x + 0.1, y_top)
        c.rect("Metal2", min(x, x_up) - 0.1, y_top - 0.105, max(x, x_up) + 0.1, y_top + 0.105)
        c.label(node, "Metal2", x, (DRAIN_VIA_Y + y_top) / 2)

    # gates: each poly runs from the pull-down to the pull-up, with its pad between them, and
    # crosses over to the other inverter's drain line. The step onto the longer pull-up gate is
    # taken on the gate's end below the pull-up, clear of its contacts.
    step_top = pull_up.y1 - 0.12
    for gate, upper in zip(gates.values(), pull_up.gates):
        c.poly(gate[0], pull_down.y2, gate[1], step_top)
        c.poly(min(gate[0], upper[0]), step_top - 0.13, max(gate[1], upper[1]), step_top)
    for node, y, target in (("db", DB_GATE_Y, pull_down.sd[2]), ("d", D_GATE_Y, pull_down.sd[0])):
        xc, _ = c.gate_contact(gates[node], y)
        c.rect("Metal1", min(xc, target) - 0.145, y - 0.105, max(xc, target) + 0.145, y + 0.105)
        c.via1(target, y)

    c.boundary(0.0, 0.0, width, HEIGHT)
    return c


def build(sizes_path, out):
    devices = sizes.load(sizes_path, "sram6t")
    return draw(devices).write(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.cells.sram6t", description="Draw the sram6t layout.")
    parser.add_argument("--sizes", default="sizes/sram6t.json")
    parser.add_argument("--out", default="build/sram6t.gds")
    args = parser.parse_args(argv)
    try:
        path = build(args.sizes, args.out)
    except (sizes.SizeError, kit.KitError, LayoutError) as error:
        print(f"sram6t: error: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
