"""The virsel command."""

import argparse
import importlib
import os
import shutil
import subprocess
import sys
import tempfile
from itertools import takewhile
from pathlib import Path

from . import kit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = "0.13"
PRIMS_OUT = "build/prims"

PLANNED = {
    "size": "size a cell for least leakage with every binding row held",
    "array": "build the tile's GDS and netlist",
}


class CommandError(Exception):
    """A command that can't go ahead: the message says why."""


def _text(value):
    return f"{value:g}"


def _model(model, polarity, what):
    info = kit.device(model)
    if polarity and info["type"] != polarity:
        kind = "an nmos" if polarity == "n" else "a pmos"
        raise kit.KitError(f"{what}: {model} is not {kind}")
    return model


def _fingers(text):
    try:
        return int(text)
    except ValueError:
        raise kit.KitError(f"ng: '{text}' is not a whole number") from None


def _sized(model, w_text, l_text, what, fingers=1):
    """The size as the strings prims takes, after the kit's own checks."""
    w = kit.parse_um(w_text, f"{what} w")
    l = kit.parse_um(l_text, f"{what} l")
    kit.check_size(model, w, l, fingers, what)
    return _text(w), _text(l)


# prim checks, each returning the call to make once every input is accepted

def _device(args):
    model = _model(args.model, None, "model")
    fingers = _fingers(args.ng)
    w, l = _sized(model, args.w, args.l, model, fingers)
    return lambda prims: prims.device(model, w, l=l, ng=fingers)


def _tgate(args):
    n = _model(args.n, "n", "--n")
    p = _model(args.p, "p", "--p")
    w, l = _sized(n, args.w, args.l, n)
    wp = None
    if args.wp is not None:
        wp, _ = _sized(p, args.wp, args.l, p)
    else:
        _sized(p, args.w, args.l, p)
    return lambda prims: prims.tgate(w, l=l, n=n, p=p, wp=wp)


def _split_inverter(args):
    n = _model(args.n, "n", "--n")
    p = _model(args.p, "p", "--p")
    wn, l = _sized(n, args.wn, args.l, n)
    wp, _ = _sized(p, args.wp, args.l, p)
    return lambda prims: prims.split_inverter(wn, wp, l=l, n=n, p=p)


def _stack(args):
    model = _model(args.model, None, "model")
    ws = []
    for index, part in enumerate(args.ws.split(","), start=1):
        w, l = _sized(model, part.strip(), args.l, f"{model} device {index}")
        ws.append(w)
    return lambda prims: prims.stack(model, ws, l=l)


def _missing(folder):
    """The folders of the path that don't exist yet, deepest first."""
    try:
        return list(takewhile(lambda place: not place.exists(), (folder, *folder.parents)))
    except OSError as error:
        raise CommandError(f"--out {folder}: can't look there ({error.strerror})") from None


def _check_out(folder):
    chain = (folder, *folder.parents)
    missing = _missing(folder)
    if len(missing) == len(chain):
        raise CommandError(f"--out {folder}: none of its folders exist")
    place = chain[len(missing)]
    if place.is_file():
        raise CommandError(f"--out {folder}: {place} is a file, not a folder")
    if not place.is_dir():
        raise CommandError(f"--out {folder}: {place} is not a folder")
    if not os.access(place, os.W_OK | os.X_OK):
        raise CommandError(f"--out {folder}: no permission to write in {place}")


def _write(primitive, folder):
    made = _missing(folder)
    placed = []
    try:
        folder.mkdir(parents=True, exist_ok=True)

        # stage both files beside their final place, so a failed write never leaves a GDS without its netlist
        staging = Path(tempfile.mkdtemp(prefix=".virsel-", dir=folder))
        try:
            for path in primitive.write(staging):
                target = folder / path.name
                os.replace(path, target)
                placed.append(target)
        finally:
            shutil.rmtree(staging, ignore_errors=True)

    # KLayout reports a GDS it can't write as a RuntimeError, not an OSError
    except (OSError, RuntimeError) as error:
        for path in placed:
            path.unlink(missing_ok=True)
        for place in made:
            try:
                place.rmdir()
            except OSError:
                break
        reason = getattr(error, "strerror", None) or str(error)
        raise CommandError(f"--out {folder}: can't write the primitive there ({reason})") from None
    return placed


def prim(args):
    draw = args.check(args)
    folder = Path(args.out)
    _check_out(folder)

    # prims loads klayout and the kit's PCells, so it is imported only once the inputs are known to be good
    prims = importlib.import_module("virsel.prims")
    primitive = draw(prims)
    for path in _write(primitive, folder):
        print(path)
    return 0


RING_KINDS = ("both", "n", "p")


def _around(path):
    """The layout at path and its one top cell, or a CommandError that says what is wrong."""
    from klayout import db

    if not path.exists():
        raise CommandError(f"--around {path}: no such file")
    if not path.is_file():
        raise CommandError(f"--around {path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        reason = getattr(error, "strerror", None) or str(error).split(" in Layout.read")[0].split(":")[0]
        raise CommandError(f"--around {path}: not a layout that KLayout can read ({reason})") from None
    tops = layout.top_cells()
    if not tops:
        raise CommandError(f"--around {path}: the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CommandError(f"--around {path}: the layout has {len(tops)} top cells ({names}); give it exactly one")
    return layout, tops[0]


def tapring_command(args):
    if args.ring not in RING_KINDS:
        raise CommandError(f"--kind '{args.ring}': the kinds are {', '.join(RING_KINDS)}")
    source = Path(args.around)

    # the layout owns the cell, so it is held until the ring is drawn
    layout, top = _around(source)
    name = f"{top.name}_tapring"
    if Path(name).name != name or name.startswith("."):
        raise CommandError(f"--around {source}: the top cell name '{top.name}' can't name a file")
    folder = Path(args.out) if args.out is not None else source.parent
    _check_out(folder)
    if (folder / f"{name}.gds").resolve() == source.resolve():
        raise CommandError(f"--around {source}: {name}.gds would be written over the input")

    prims = importlib.import_module("virsel.prims")
    ring = prims.tapring(top, args.ring)
    for path in _write(ring, folder):
        print(path)
    return 0


def project_root():
    for folder in (Path.cwd(), *Path.cwd().parents):
        if (folder / "Makefile").is_file() and (folder / "signoff").is_dir():
            return folder
    raise CommandError("no project found here (a folder with a Makefile and signoff/)")


def configurations(root):
    return sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def run(command, root):
    sys.stdout.flush()
    try:
        return subprocess.run(command, cwd=root).returncode
    except FileNotFoundError:
        raise CommandError(f"'{command[0]}' is not on PATH") from None


def signoff(args):
    root = project_root()
    known = configurations(root)
    if args.cell not in known:
        listed = ", ".join(known) if known else "none"
        raise CommandError(f"no configuration signoff/{args.cell}.toml; configurations: {listed}")

    status = run(["make", "all"], root)
    if status != 0:
        return status
    return run(["signoff", "run", f"signoff/{args.cell}.toml"], root)


def strike_command(args):
    """virsel strike: every input is checked before anything is written or run."""
    from . import ngspice, strike, strikerun

    try:
        polarity = {"+": 1, "-": -1, "both": None}.get(args.polarity, "bad")
        if polarity == "bad":
            raise strike.StrikeError(f"polarity {args.polarity!r} is +, - or both")
        charge = strikerun.parse_charge(args.charge)
        corners = strikerun.parse_corners(args.corner)
        sets = [name.strip() for name in args.sets.split(",")]
        ends = [end.strip() for end in args.ends.split(",")]
        if args.cell not in strikerun.CELLS:
            raise strike.StrikeError(f"no cell {args.cell!r} to strike; the cells are {', '.join(strikerun.CELLS)}")
        strikerun.node_cases(args.node, polarity, sets)
        if args.workers < 1:
            raise strike.StrikeError("--workers must be at least 1")
        if args.extracted is not None:
            source = strikerun.extracted_netlist(args.cell, args.extracted or None)
            heading = f"{source} (extracted)"
        else:
            source = None
            heading = f"schematic of {args.sizes}"
        rows = strikerun.campaign(args.cell, args.node, charge, corners, polarity, sets, ends, args.workers,
                                  args.sizes, args.out, source, progress=lambda line: print(
                                      f"virsel: strike: {line}", file=sys.stderr, flush=True))
    except strike.StrikeError as error:
        raise CommandError(str(error)) from None
    except ngspice.SimError as error:
        print(f"virsel: strike failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(strikerun.table(rows, heading))
    return 0


def parser():
    top = argparse.ArgumentParser(prog="virsel", description="Soft-error-hardened SRAM cells on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # prim
    prim_parser = commands.add_parser("prim", help="draw one primitive into GDS and a netlist")
    kinds = prim_parser.add_subparsers(dest="kind", required=True, metavar="PRIMITIVE")

    device = kinds.add_parser("device", help="one transistor")
    device.add_argument("--model", default=NMOS)
    device.add_argument("--w", required=True, help="width in um")
    device.add_argument("--l", default=LENGTH, help="length in um")
    device.add_argument("--ng", default="1", help="number of gate fingers")
    device.set_defaults(check=_device)

    tgate = kinds.add_parser("tgate", help="an nmos and a pmos in parallel between A and B")
    tgate.add_argument("--n", default=NMOS)
    tgate.add_argument("--p", default=PMOS)
    tgate.add_argument("--w", required=True, help="nmos width in um, and pmos width unless --wp")
    tgate.add_argument("--wp", help="pmos width in um")
    tgate.add_argument("--l", default=LENGTH, help="length in um")
    tgate.set_defaults(check=_tgate)

    split = kinds.add_parser("split_inverter", help="an nmos and a pmos with a common drain and separate gates")
    split.add_argument("--wn", required=True, help="nmos width in um")
    split.add_argument("--wp", required=True, help="pmos width in um")
    split.add_argument("--l", default=LENGTH, help="length in um")
    split.add_argument("--n", default=NMOS)
    split.add_argument("--p", default=PMOS)
    split.set_defaults(check=_split_inverter)

    stack = kinds.add_parser("stack", help="series devices sharing diffusion")
    stack.add_argument("--model", default=NMOS)
    stack.add_argument("--ws", required=True, help="widths in um, comma separated")
    stack.add_argument("--l", default=LENGTH, help="length in um")
    stack.set_defaults(check=_stack)

    for kind in (device, tgate, split, stack):
        kind.add_argument("--out", default=PRIMS_OUT, help=f"folder to write into (default {PRIMS_OUT})")
        kind.set_defaults(action=prim)

    ring = kinds.add_parser("tapring", help="a layout's top cell inside tap rings, as NAME_tapring.gds")
    ring.add_argument("--around", required=True, metavar="PATH", help="GDS file with one top cell")
    ring.add_argument("--kind", dest="ring", default="both", metavar="KIND", help="both, n or p (default both)")
    ring.add_argument("--out", metavar="FOLDER", help="folder to write into (default the input's folder)")
    ring.set_defaults(action=tapring_command)

    # signoff
    check = commands.add_parser("signoff", help="build, then run signoff on a configuration")
    check.add_argument("cell", help="configuration name under signoff/, for example hard11t")
    check.set_defaults(action=signoff)

    # strike
    cores = len(os.sched_getaffinity(0))
    hit = commands.add_parser("strike", help="strike one node of a cell in both states at the named corners",
                              description="Strike one node of a cell, with each of its legal polarities or the one "
                                          "given, in both stored states, over the main cases of rows 1 and 2 and the "
                                          "four review sets, at both ends of the boost window, on the schematic of "
                                          "the sizes or on the extracted netlist of a sign-off run. The cases run in "
                                          "the decks of the strike and strikex benches, one onset each, each deck as "
                                          "one ngspice on one thread, at most --workers at a time, and the table "
                                          "gives each case's flip, restore error and margin.")
    hit.add_argument("cell", help="the cell to strike: hard11t")
    hit.add_argument("--node", required=True, help="a1, a2, d or db")
    hit.add_argument("--polarity", default="both", help="+, - or both legal ones (default both)")
    hit.add_argument("--charge", default="20f", help="charge, such as 20f or 0.02p (default 20f)")
    hit.add_argument("--corner", default="tt",
                     help="corners or groups (typical, slow, fast, all), comma separated (default tt)")
    hit.add_argument("--sets", default=",".join(("main", "near_refresh", "after_write", "write_column", "write_row")),
                     help="case sets, comma separated (default all five)")
    hit.add_argument("--ends", default="low,high", help="ends of the boost window (default low,high)")
    hit.add_argument("--workers", type=int, default=cores, help=f"ngspice runs at a time (default {cores})")
    hit.add_argument("--sizes", default="sizes/default.json",
                     help="device sizes in JSON, for the schematic and the benches' column loads")
    hit.add_argument("--extracted", nargs="?", const="", metavar="NETLIST",
                     help="strike the extracted netlist of a sign-off run in place of the schematic "
                          "(default NETLIST: build/signoff/CELL/netlists/CELL.spice)")
    hit.add_argument("--out", default="build/strike", help="run folder (default build/strike)")
    hit.set_defaults(action=strike_command)

    # planned commands, listed for --help and answered in main
    for name, purpose in PLANNED.items():
        commands.add_parser(name, add_help=False, help=f"planned, not built yet: {purpose}")

    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # answered ahead of argparse, so that whatever follows the name gets the same message
    if argv and argv[0] in PLANNED:
        print(f"virsel: {argv[0]} is planned and not built yet", file=sys.stderr)
        return 2

    # argparse reads a negative charge as an option, so it is joined to its flag and refused by its own check
    joined = []
    for word in argv:
        if joined and joined[-1] == "--charge" and word.startswith("-") and not word.startswith("--") and word != "-h":
            joined[-1] = f"--charge={word}"
        else:
            joined.append(word)
    args = parser().parse_args(joined)
    try:
        return args.action(args)
    except (kit.KitError, CommandError) as error:
        print(f"virsel: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
