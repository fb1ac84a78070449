"""Runs of the strike bench at tt on the schematic that more than one test reads."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from virsel import benches, ngspice, strikerun

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def strike_tt(tmp_path_factory):
    """The strike bench as signoff runs it, its decks merged, and one deck of all 96 columns, side
    by side."""
    folder = tmp_path_factory.mktemp("strike_tt")
    sizes = ROOT / "sizes" / "default.json"
    netlist = ROOT / "signoff" / "hard11t.spice"
    decks = {}
    for name in benches.STRIKE_DECKS:
        decks[name] = folder / f"{name}.sp"
        decks[name].write_text(benches.render_strike_deck(name, sizes))
    (folder / "one").mkdir()
    one = folder / "one" / "strike.sp"
    one.write_text(benches.with_saves(benches.render_strike(sizes_path=sizes)))
    with ThreadPoolExecutor(max_workers=ngspice.cores()) as pool:
        whole = pool.submit(ngspice.run, one, benches.FIGURES["strike"], "tt", netlist, folder / "one" / "tt")
        split = pool.submit(strikerun.run, "tt", netlist, folder / "split", decks)
        return {"one": whole.result(), "split": split.result()}
