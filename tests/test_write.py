"""The write bench's two decks: which columns each keeps full, and their figures against one deck
of six full columns at tt."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from virsel import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name, full", [("write", {"w0", "w1"}), ("halfselect", {"h0", "h1", "f0", "f1"})])
def test_each_deck_keeps_its_own_columns_full(name, full):
    plan = benches.write_bench(benches.WRITE_DECKS[name])
    assert {column.name for column in plan["columns"] if column.full} == full
    deck = benches.render(name)
    # row 0's wordline carries six cells in both decks, as in a deck of six full columns
    assert sum(" wl0 wlb0 " in line for line in deck.splitlines() if line.endswith(" hard11t")) == 6
    assert deck.count(" bench_access rows=15") == 6 - len(full)
    assert deck == (ROOT / "benches" / f"{name}.sp").read_text()


def test_an_unknown_column_is_refused():
    with pytest.raises(benches.BenchError, match="no column w2"):
        benches.write_bench(("w0", "w2"))


# how far the two decks may lie from the full one: about three times the largest difference at tt
# and ss_hot on the extracted cell in doc/run_times.rst for the times, and about ten times for
# the half-selected cells' levels; the error counts must agree
TOLERANCE_PS = 1.0
TOLERANCE_V = 0.001


def test_reduced_columns_agree_with_the_full_deck(tmp_path):
    netlist = ROOT / "signoff" / "hard11t.spice"
    full = tmp_path / "full.sp"
    full.write_text(benches.render_write(["write", "halfselect"], ("w0", "w1", "h0", "h1", "f0", "f1")))
    names = {"write": benches.FIGURES["write"], "halfselect": benches.FIGURES["halfselect"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(ngspice.run, full, sorted(set(names["write"]) | set(names["halfselect"])), "tt", netlist,
                            tmp_path / "full")
        decks = {name: pool.submit(ngspice.run, ROOT / "benches" / f"{name}.sp", figures, "tt", netlist, tmp_path / name)
                 for name, figures in names.items()}
        whole = whole.result()
        decks = {name: run.result().figures for name, run in decks.items()}

    for name, figures in names.items():
        for figure in figures:
            if figure == "unaccessed_errors":
                continue
            value, reduced = whole.figures[figure], decks[name][figure]
            if figure.endswith("_ps"):
                assert reduced == pytest.approx(value, abs=TOLERANCE_PS), figure
            elif figure.endswith("_v"):
                assert reduced == pytest.approx(value, abs=TOLERANCE_V), figure
            else:
                assert reduced == value, figure
    # the full deck's unaccessed rows are those of both decks
    assert decks["write"]["unaccessed_errors"] + decks["halfselect"]["unaccessed_errors"] == \
        whole.figures["unaccessed_errors"]
