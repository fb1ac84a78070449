"""Every line that a buffer or a stimulus drives carries the gates of full columns, reduced or not."""

import re
from pathlib import Path
from collections import Counter, defaultdict

import pytest

from virsel import benches, sizes

ROOT = Path(__file__).resolve().parents[1]
ROWS = benches.ROWS
SUPPLIES = {"0", "vdd"}


def width(name):
    devices = benches.access_load(names=benches.GATE_DEVICES)
    return devices[name]["w"]


def width_6t(name):
    return sizes.load(ROOT / "sizes" / "sram6t.json", "sram6t")[name]["w"]


def loads(deck):
    """Gate width on each driven net by kit device type, the columns that touch it, and the scale of
    each strike buffer by its output net."""
    gates = defaultdict(float)
    columns = defaultdict(set)
    scales = {}
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        if words[-1] == "hard11t":
            bitline, wordline, complement, rf, rfb, wct = words[1:7]
            for net, kind, device in ((wordline, "sg13_lv_nmos", "M1"), (wordline, "sg13_lv_nmos", "M7"),
                                      (complement, "sg13_lv_pmos", "M2"), (complement, "sg13_lv_pmos", "M6"),
                                      (rf, "sg13_hv_nmos", "M8"), (rfb, "sg13_hv_pmos", "M5"),
                                      (wct, "sg13_lv_nmos", "M11")):
                gates[(net, kind)] += width(device)
                columns[net].add(bitline)
        elif words[-1] == "sram6t":
            bitline, _, wordline = words[1:4]
            gates[(wordline, "sg13_lv_nmos")] += width_6t("M1") + width_6t("M2")
            columns[wordline].add(bitline)
        elif len(words) == 10 and words[8] == "strike6t_access":
            rows = int(words[9].removeprefix("rows="))
            bitline, _, wordline = words[1:4]
            gates[(wordline, "sg13_lv_nmos")] += rows * (width_6t("M1") + width_6t("M2"))
            columns[wordline].add(bitline)
        elif len(words) == 9 and words[7] in ("strike_access", "bench_access"):
            rows = int(words[8].removeprefix("rows="))
            bitline, wordline, complement = words[1:4]
            gates[(wordline, "sg13_lv_nmos")] += rows * width("M1")
            gates[(complement, "sg13_lv_pmos")] += rows * width("M2")
            columns[wordline].add(bitline)
            columns[complement].add(bitline)
        elif words[0].startswith("Xgates_"):
            fields = dict(word.split("=", 1) for word in words[6:])
            count = int(fields.get("m", 1))
            gates[(words[2], words[5])] += count * float(fields["w"].removesuffix("u"))
        elif "strike_buffer" in words:
            scales[words[2]] = int(words[-1].removeprefix("scale="))
    return gates, columns, scales


def shortfalls(deck):
    """Driven nets whose gate width differs from that of the full columns that share them."""
    gates, columns, scales = loads(deck)
    if " sram6t" in deck:
        per_column = {"wl": {"sg13_lv_nmos": width_6t("M1") + width_6t("M2")}}
    else:
        per_column = {
            "rf": {"sg13_hv_nmos": ROWS * width("M8")},
            "rfb": {"sg13_hv_pmos": ROWS * width("M5")},
            "wct": {"sg13_lv_nmos": ROWS * width("M11")},
            "wl": {"sg13_lv_nmos": width("M1") + width("M7")},
            "wlb": {"sg13_lv_pmos": width("M2") + width("M6")},
        }
    found = []
    for net, bitlines in columns.items():
        if net in SUPPLIES:
            continue
        kind = re.match(r"(rfb|rf|wct|wlb|wl)", net).group(1)
        for device, each in per_column[kind].items():
            wanted = each * len(bitlines)
            if gates[(net, device)] != pytest.approx(wanted):
                found.append(f"{net} {device}: {gates[(net, device)]:g} um of gates for {wanted:g}")
    for net, scale in scales.items():
        if net.startswith(("wct", "wl")) and net in columns and scale != len(columns[net]):
            found.append(f"buffer of {net}: scale {scale} for {len(columns[net])} columns")
    return found


@pytest.mark.parametrize("name", benches.DECKS)
def test_every_driven_line_carries_full_columns(name):
    deck = benches.render(name)
    assert loads(deck)[1], "no cell found in the deck"
    assert not shortfalls(deck)


def test_full_and_reduced_strike_decks_load_their_lines_alike():
    cases = benches.deck_cases("strike_read_0p2")
    reduced = loads(benches.render_strike(cases))[0]
    full = loads(benches.render_strike(cases, full=True))[0]
    driven = {key for key in full if key[0] not in SUPPLIES}
    assert driven == {key for key in reduced if key[0] not in SUPPLIES}
    for key in driven:
        assert reduced[key] == pytest.approx(full[key]), key


@pytest.mark.parametrize("name, pattern", [
    ("strike_read_1p0", r"^Xgates_read_\d+ \S+ rf\d+ .*\n"),
    ("strikex_aw_rd1", r"^Xgates_\d+ \S+ wct_after_write .*\n"),
    ("halfselect", r"^Xgates_\d+ \S+ rfb_w0 .*\n"),
    ("strikex_wr_wl1", r"^Xgates_\d+ \S+ wl1_write_row .*\n"),
], ids=["rf gates", "wct gates", "rfb gates", "row 1 wordline gates"])
def test_a_deck_without_a_gate_load_falls_short(name, pattern):
    deck = benches.render(name)
    spoiled, count = re.subn(pattern, "", deck, count=1, flags=re.MULTILINE)
    assert count == 1
    assert shortfalls(spoiled)


def test_a_buffer_for_fewer_columns_falls_short():
    deck = benches.render("strike_hold")
    spoiled = re.sub(r"(wct_hold vdd 0 strike_buffer) scale=\d+", r"\1 scale=2", deck)
    assert spoiled != deck
    assert any("buffer of wct_hold" in line for line in shortfalls(spoiled))


def test_gate_loads_share_a_device_only_on_the_same_net_and_level():
    found = dict(benches.gate_loads([("a", 1), ("b", 1), ("c", 0)],
                                    {name: {"rf": "rf0", "wl": "wl1"} for name in "abc"}))
    assert found[benches.GateLoad("M8", "rf0", "0", "0", ROWS - 1)] == 2
    assert found[benches.GateLoad("M8", "rf0", "vdd", "0", ROWS - 1)] == 1
    assert found[benches.GateLoad("M7", "wl1", "0", "0", 1)] == 2


def test_an_unknown_line_is_refused():
    with pytest.raises(benches.BenchError, match="no gate load for the preb line"):
        benches.gate_loads([("a", 1)], {"a": {"preb": "preb_a"}})
