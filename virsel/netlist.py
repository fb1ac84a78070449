"""Netlists of the cells, rendered from the Jinja2 templates."""

from pathlib import Path

import jinja2

from . import kit, sizes

TEMPLATES = Path(__file__).parent / "templates"

# device: drain, gate, source, body (the plan's device table)
HARD11T = (
    ("M1", "BL", "WL", "d", "VSS"),
    ("M2", "BL", "WLB", "d", "VDD"),
    ("M3", "d", "a1", "VDD", "VDD"),
    ("M4", "d", "a2", "x", "VSS"),
    ("M5", "a1", "RFB", "db", "VDD"),
    ("M6", "a1", "WLB", "db", "VDD"),
    ("M7", "a2", "WL", "db", "VSS"),
    ("M8", "a2", "RF", "db", "VSS"),
    ("M9", "db", "d", "VDD", "VDD"),
    ("M10", "db", "d", "VSS", "VSS"),
    ("M11", "x", "WCT", "VSS", "VSS"),
)

PORTS = ("BL", "WL", "WLB", "RF", "RFB", "WCT", "VDD", "VSS")

SRAM6T = (
    ("M1", "BL", "WL", "d", "VSS"),
    ("M2", "BLB", "WL", "db", "VSS"),
    ("M3", "d", "db", "VDD", "VDD"),
    ("M4", "d", "db", "VSS", "VSS"),
    ("M5", "db", "d", "VDD", "VDD"),
    ("M6", "db", "d", "VSS", "VSS"),
)

SRAM6T_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

# each cell's device rows, ports, title and default sizes
CELLS = {
    "hard11t": (HARD11T, PORTS, "blocked-feedback 11T cell", "sizes/default.json"),
    "sram6t": (SRAM6T, SRAM6T_PORTS, "unhardened 6T peer", "sizes/sram6t.json"),
}


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        extensions=["jinja2.ext.do"],
    )
    env.filters["um"] = kit.spice_um
    env.filters["ns"] = kit.spice_ns
    return env


def render(cell, sizes_path=None):
    if cell not in CELLS:
        raise sizes.SizeError(f"no cell {cell!r}; the cells are {', '.join(CELLS)}")
    rows, ports, title, default = CELLS[cell]
    sizes_path = default if sizes_path is None else sizes_path
    devices = sizes.load(sizes_path, cell)
    template = environment().get_template("cell.spice.j2")
    return template.render(cell=cell, title=title, ports=ports, rows=rows, devices=devices,
                           source=Path(sizes_path).as_posix())


def hard11t(sizes_path="sizes/default.json"):
    return render("hard11t", sizes_path)


def sram6t(sizes_path="sizes/sram6t.json"):
    return render("sram6t", sizes_path)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m virsel.netlist", description="Render a cell's netlist.")
    parser.add_argument("--cell", default="hard11t", choices=sorted(CELLS))
    parser.add_argument("--sizes", help="device sizes in JSON (default: the cell's own under sizes/)")
    parser.add_argument("--out", required=True, help="netlist to write")
    args = parser.parse_args(argv)

    # render in full before the output is opened, so a bad sizes file leaves nothing behind
    try:
        text = render(args.cell, args.sizes)
    except (sizes.SizeError, kit.KitError, jinja2.TemplateError) as error:
        print(f"virsel.netlist: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
