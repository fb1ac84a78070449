import re
from pathlib import Path

import pytest

from virsel import benches

ROOT = Path(__file__).resolve().parents[1]


def saved(text):
    return {name for line in text.splitlines() if line.startswith("save ") for name in line.split()[1:]}


def test_saves_what_the_control_block_reads():
    deck = "t\nV1 a 0 1\n.control\nset num_threads=1\ntran 1p 1n\nmeas tran x find v(a) at=1n\nlet y = i(v1)\n.endc\n.end\n"
    text = benches.with_saves(deck)
    assert saved(text) == {"v(a)", "i(v1)"}
    assert text.index("save ") < text.index("tran ")


def test_saves_are_split_over_lines():
    reads = " ".join(f"v(n{index})" for index in range(45))
    text = benches.with_saves(f"t\n.control\nset num_threads=1\nlet x = {reads}\n.endc\n")
    lines = [line for line in text.splitlines() if line.startswith("save ")]
    assert [len(line.split()) - 1 for line in lines] == [20, 20, 5]


@pytest.mark.parametrize("deck, message", [
    ("t\nV1 a 0 1\n.end\n", "one control block"),
    ("t\n.control\nset num_threads=1\n.endc\n.control\nset num_threads=1\n.endc\n", "one control block"),
    ("t\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n", "reads no voltage or current"),
])
def test_saves_refuse(deck, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.with_saves(deck)


@pytest.mark.parametrize("name", benches.DECKS)
def test_committed_decks_save_every_vector_they_read(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    control = text[text.index(".control"):]
    body = "\n".join(line for line in control.splitlines() if not line.startswith("save "))
    reads = {f"{kind}({node})" for kind, node in re.findall(r"\b([vi])\(([A-Za-z0-9_.]+)\)", body)}
    assert reads and reads == saved(text)
