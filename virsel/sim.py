"""`python -m virsel.sim`: a bench on the schematic of a sizing at the given corners."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, kit, netlist, sizes, strikerun
from .ngspice import CORNERS, SimError, sweep

# benches of a cell other than hard11t
BENCH_CELLS = {"strike6t": "sram6t"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.sim",
                                     description="Run a bench on the schematic of a sizing at the given corners.")
    parser.add_argument("bench", help="bench name (" + ", ".join(benches.FIGURES) + ")")
    parser.add_argument("--sizes", help="device sizes in JSON (default: the bench's cell's own under sizes/)")
    parser.add_argument("--corners", default="all", help="comma-separated corners, or all")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--out", help="run folder (default build/sim/BENCH-SIZES)")
    args = parser.parse_args(argv)

    try:
        if args.bench not in benches.FIGURES:
            raise SimError(f"no bench named {args.bench}; the benches are {', '.join(benches.FIGURES)}")
        corners = list(CORNERS) if args.corners == "all" else args.corners.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise SimError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
        cell_name = BENCH_CELLS.get(args.bench, "hard11t")
        sizes_path = args.sizes or netlist.CELLS[cell_name][3]
        folder = Path(args.out or f"build/sim/{args.bench}-{Path(sizes_path).stem}")
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / f"{cell_name}.spice"
        cell.write_text(netlist.render(cell_name, sizes_path))
        if args.bench in strikerun.BENCH_DECKS:
            # several decks, merged as under signoff
            decks = {}
            for name in strikerun.BENCH_DECKS[args.bench]:
                decks[name] = folder / f"{name}.sp"
                decks[name].write_text(benches.render(name, sizes_path))
            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                runs = list(pool.map(lambda corner: strikerun.run(corner, cell, folder / corner, decks, args.bench),
                                     corners))
        else:
            deck = folder / f"{args.bench}.sp"
            deck.write_text(benches.render(args.bench, sizes_path))
            runs = sweep(deck, benches.FIGURES[args.bench], corners, netlist=cell, folder=folder,
                         workers=args.workers, cell=cell_name)
    except (SimError, sizes.SizeError, kit.KitError, benches.BenchError) as error:
        print(f"virsel.sim: error: {error}", file=sys.stderr)
        return 2

    names = benches.FIGURES[args.bench]
    print("corner " + " ".join(names))
    for result in runs:
        print(result.corner + " " + " ".join(f"{result.figures[name]:g}" for name in names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
