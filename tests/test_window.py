"""A strike on a2 of a stored 0 between the locked onsets and the wordline's rise."""

from pathlib import Path

import pytest

from virsel import ngspice, study

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "signoff" / "hard11t.spice"


@pytest.mark.xfail(strict=True, reason="listed miss virsel:miss:strike_window_a2n_s0: -20 fC on a2 of a stored 0 "
                   "between 0.1 ns before and 0.1 ns after the read's wordline 50% rise flips the cell at ss 125 C")
def test_a2_strike_at_the_wordline_rise_holds_at_ss_hot(tmp_path):
    # the access scan of the strike study at one onset, 50 ps before the rise, on the schematic
    text, wanted = study.access_deck(0.05)
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    run = ngspice.run(deck, [], "ss_hot", NETLIST, tmp_path / "ss_hot")
    values = study.case_values(run.log, set(wanted), tmp_path)
    flipped = sorted(f"{case} {end}" for (case, end), value in values.items() if value["flip"])
    assert not flipped, f"flipped: {', '.join(flipped)}"
