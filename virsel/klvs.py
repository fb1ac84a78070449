"""The kit's own KLayout LVS on every drawn layout, beside signoff's Magic and netgen LVS."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import kit, prims

# every drawn layout and its schematic, from the project root
DRAWN = {
    "hard11t": ("build/hard11t.gds", "signoff/hard11t.spice"),
    "sram6t": ("build/sram6t.gds", "signoff/sram6t.spice"),
}
RUNS = Path("build/klvs")

MATCHED = "Congratulations! Netlists match."
DIFFER = "Netlists don't match"

# run_lvs.py hands its paths to a shell unquoted
SHELL_SAFE = re.compile(r"[\w./+-]+")


class LvsError(RuntimeError):
    """The kit's LVS could not run, or did not find the netlists equal."""


def kit_script():
    return prims.kit_klayout() / "tech" / "lvs" / "run_lvs.py"


def kit_netlist(text, cell, source="netlist"):
    """Our SPICE netlist as the CDL that the kit's reader takes."""
    # The kit's reader makes devices only of M, C, R, Q, L and D cards, and it takes our
    # 'XM1 ... sg13_lv_nmos' for a call of a missing subcircuit, which leaves the schematic
    # empty. So we write the kit's MOS devices as M cards. The reader also passes over lines
    # it can't read (merge markers, for example) in silence, so we refuse every card we don't know.
    # cards, each with its continuation lines
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise LvsError(f"{source} line {number}: continuation of no card")
            cards[-1][1] += " " + line[1:].strip()
        else:
            cards.append([number, line])

    # subcircuits
    subcircuits = {}
    for number, card in cards:
        fields = card.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise LvsError(f"{source} line {number}: .subckt without a name")
            subcircuits[fields[1].lower()] = fields[2:]
    if cell.lower() not in subcircuits:
        raise LvsError(f"{source} defines no .subckt {cell}")

    # rewrite
    written = [f"* {cell}: for the kit's KLayout LVS, written by virsel.klvs from {source}"]
    inside = None
    for number, card in cards:
        fields = card.split()
        head = fields[0].lower()
        where = f"{source} line {number}"
        if head == ".subckt":
            if inside:
                raise LvsError(f"{where}: .subckt {fields[1]} inside .subckt {inside}")
            inside = fields[1]
            written.append(card)
        elif head == ".ends":
            if not inside or (len(fields) > 1 and fields[1].lower() != inside.lower()):
                raise LvsError(f"{where}: '{card}' closes no open .subckt")
            inside = None
            written.append(card)
        elif head == ".end" and not inside:
            written.append(card)
        elif head[0] in "xm" and inside:
            written.append(_device_card(fields, where, subcircuits))
        else:
            raise LvsError(f"{where}: cannot read '{card}'")
    if inside:
        raise LvsError(f"{source}: .subckt {inside} has no .ends")
    return "\n".join(written) + "\n"


def _device_card(fields, where, subcircuits):
    nodes = [field for field in fields[1:] if "=" not in field]
    params = fields[1 + len(nodes):]
    if not nodes or any("=" not in param for param in params):
        raise LvsError(f"{where}: cannot read '{' '.join(fields)}'")
    model, nets = nodes[-1], nodes[:-1]
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        if not re.fullmatch(r"\w+", key):
            raise LvsError(f"{where}: cannot read the parameter '{param}'")
        try:
            values[key.lower()] = kit.parse_number(value, f"{where}: {key}")
        except kit.KitError as error:
            raise LvsError(str(error)) from None

    if model.lower() in kit.DEVICES:
        if len(nets) != 4:
            raise LvsError(f"{where}: {model} {fields[0]} has {len(nets)} nets, not drain, gate, source and body")
        if "w" not in values or "l" not in values:
            raise LvsError(f"{where}: {model} {fields[0]} needs w= and l=")
        name = fields[0][1:] if fields[0][0] in "xX" else fields[0]
        if not name.lower().startswith("m"):
            name = "M" + name
        return " ".join([name, *nets, model, *params])
    if fields[0][0] in "xX" and model.lower() in subcircuits:
        ports = subcircuits[model.lower()]
        if len(nets) != len(ports):
            raise LvsError(f"{where}: {fields[0]} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
        return " ".join(fields)
    raise LvsError(f"{where}: '{model}' is neither an {kit.KIT} device nor a .subckt of this netlist")


def run(cell, layout, netlist, run_dir):
    """Run the kit's LVS on one layout in its own run folder, and return its seconds if it matched."""
    layout, netlist, run_dir = Path(layout), Path(netlist), Path(run_dir)
    script = kit_script()

    # inputs
    for path, what in ((layout, "layout"), (netlist, "netlist"), (script, "kit LVS script")):
        if not path.is_file():
            raise LvsError(f"no {what} at {path}")
    if shutil.which("klayout") is None:
        raise LvsError("no klayout on PATH, which the kit's run_lvs.py calls")
    try:
        cdl_text = kit_netlist(netlist.read_text(), cell, source=str(netlist))
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"cannot read {netlist}: {error}") from None
    # the kit names its results after the layout file
    stem = layout.name.split(".")[0]
    cdl = run_dir / f"{cell}.cdl"
    for path in (layout, cdl, run_dir, script):
        if not SHELL_SAFE.fullmatch(str(path.resolve())):
            raise LvsError(f"the kit's run_lvs.py can't take the path {path.resolve()}; "
                           "use only letters, digits and ./_+-")

    # run folder, cleared of an earlier run's results
    run_dir.mkdir(parents=True, exist_ok=True)
    results = run_dir / f"{stem}.lvsdb"
    log = run_dir / f"{stem}.log"
    output = run_dir / "run_lvs.out"
    for path in (results, log, run_dir / f"{stem}_extracted.cir", output, *run_dir.glob("lvs_run_*.log")):
        path.unlink(missing_ok=True)
    cdl.write_text(cdl_text)

    # kit LVS
    command = [sys.executable, str(script), f"--layout={layout.resolve()}", f"--netlist={cdl.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=flat"]
    start = time.monotonic()
    with output.open("w") as out:
        try:
            status = subprocess.run(command, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise LvsError(f"cannot start the kit's run_lvs.py: {error}") from None
    seconds = time.monotonic() - start
    if status != 0:
        raise LvsError(f"the kit's run_lvs.py exited {status}; see {output}")

    verdict(cell, results, log)
    return seconds


def verdict(cell, results, log):
    """Refuse anything but a match stated by both the kit's log and its cross-reference."""
    if not log.is_file():
        raise LvsError(f"the kit wrote no log {log}")
    if not results.is_file():
        raise LvsError(f"the kit wrote no results {results}")
    text = log.read_text(errors="replace")

    lvs = prims.db.LayoutVsSchematic()
    try:
        lvs.read(str(results))
    except RuntimeError as error:
        raise LvsError(f"cannot read {results}: {error}") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    top = [pair for pair in pairs if pair.first() and pair.first().name == cell]
    if not top:
        raise LvsError(f"{results} has no layout circuit {cell}")
    top = top[0]
    if top.second() is None:
        raise LvsError(f"the kit read no schematic circuit to compare with {cell}; see {results}")
    if top.second().name.lower() != cell.lower():
        raise LvsError(f"the kit compared {cell} with schematic circuit {top.second().name}")

    match = prims.db.NetlistCrossReference.Match
    nets = [pair.status() == match for pair in xref.each_net_pair(top)]
    devices = [pair.status() == match for pair in xref.each_device_pair(top)]
    if top.status() != match:
        raise LvsError(f"the kit finds the netlists differ: {cell} is {top.status()}, "
                       f"{nets.count(False)} of {len(nets)} nets and {devices.count(False)} of {len(devices)} "
                       f"devices unmatched; see {results}")
    others = [(pair.first() or pair.second()).name for pair in pairs if pair.status() != match]
    if others:
        raise LvsError(f"the kit finds subcircuits of {cell} differ: {', '.join(others)}; see {results}")
    if not devices:
        raise LvsError(f"the kit compared no devices of {cell}; see {results}")
    if DIFFER in text:
        raise LvsError(f"the kit's log says the netlists don't match; see {log}")
    if MATCHED not in text:
        raise LvsError(f"the kit's log does not say that the netlists match; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.klvs",
                                     description="Run the kit's KLayout LVS on drawn layouts.")
    parser.add_argument("--cell", help=f"top cell and .subckt name, one of {', '.join(DRAWN)} or another with "
                                       "--layout and --netlist")
    parser.add_argument("--layout")
    parser.add_argument("--netlist")
    parser.add_argument("--run-dir", help=f"default {RUNS}/CELL")
    parser.add_argument("--all", action="store_true", help=f"every drawn layout, each in {RUNS}/CELL")
    args = parser.parse_args(argv)

    if args.all:
        if args.cell or args.layout or args.netlist or args.run_dir:
            parser.error("--all takes no other option")
        jobs = [(cell, layout, netlist, RUNS / cell) for cell, (layout, netlist) in DRAWN.items()]
    elif args.cell:
        layout, netlist = DRAWN.get(args.cell, (None, None))
        layout, netlist = args.layout or layout, args.netlist or netlist
        if layout is None or netlist is None:
            parser.error(f"{args.cell} is not a drawn layout, so give --layout and --netlist")
        jobs = [(args.cell, layout, netlist, args.run_dir or RUNS / args.cell)]
    else:
        parser.error("give --cell or --all")

    failed = 0
    for cell, layout, netlist, run_dir in jobs:
        try:
            seconds = run(cell, layout, netlist, run_dir)
        except LvsError as error:
            print(f"klvs: error: {cell}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"klvs: {cell}: netlists match ({seconds:.1f} s, {run_dir})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
