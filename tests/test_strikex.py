"""The review case sets of the strikex bench: the case list, each set's sequence and onsets, and
each onset against its event at tt."""

import dataclasses
from collections import Counter
from pathlib import Path

import pytest

from virsel import benches, ngspice, strike, strikerun

ROOT = Path(__file__).resolve().parents[1]


def test_review_cases_are_228_legal_and_distinct():
    cases = strike.review_cases()
    assert len(cases) == 228 and len({case.name for case in cases}) == 228
    assert Counter(case.set for case in cases) == {"near_refresh": 48, "after_write": 72, "write_column": 72,
                                                   "write_row": 36}
    assert sum(case.periodic for case in cases) == 36
    assert sum(case.restored for case in cases) == 12
    for case in cases:
        assert (case.node, case.sign) in strike.pairs()


@pytest.mark.parametrize("args", [
    ("a1", -1, 0, "near_refresh", "periodic", 1.0),
    ("a2", 1, 1, "after_write", "read", 1.0),
    ("q", 1, 0, "write_row", "write_wl", 1.0),
    ("d", 1, 0, "near_write", "periodic", 1.0),
    ("d", 1, 0, "near_refresh", "read", 1.0),
    ("d", 1, 0, "write_row", "write_wl", 0.3),
    ("d", 1, 0, "after_write", "read", 1.0, True),
], ids=["a1 negative", "a2 positive", "unknown node", "unknown set", "event of another set", "lead off the list",
        "periodic in the wrong set"])
def test_illegal_review_case_is_refused(args):
    with pytest.raises(strike.StrikeError):
        strike.ReviewCase(*args)


def test_every_set_starts_from_a_changing_write_and_one_access_and_ends_with_a_read():
    for name in strike.SETS:
        plan = benches.strikex_bench(name)
        group = plan["groups"][name]
        kinds = [cycle.kind for cycle in group["cycles"]]
        assert kinds[1] == "read" and kinds[3] == "read" and group["cycles"][1].row == 1
        assert group["measured"] is group["cycles"][3] and group["measured"].row == 0
        decided = [case for column in group["columns"] for case in [column.case] + column.aliases]
        assert len(decided) == 2 * len(strike.review_cases([name]))
        for column in group["columns"]:
            assert column.roles[0].startswith("write") and column.start != int(column.roles[0][-1])
            # the cell read at the end holds the case's state
            written = [role for role in column.roles if role.startswith("write")]
            if name != "write_column":
                assert written[-1] == f"write{column.case.state}"


@pytest.mark.parametrize("name, event, when", [
    ("near_refresh", "periodic", lambda cycles: cycles[2].start + benches.PERIODIC_AT),
    ("after_write", "wct_rise", lambda cycles: cycles[2].wct_rise + benches.WCT_DELAY),
    ("after_write", "post_refresh", lambda cycles: cycles[2].after_write),
    ("after_write", "read", lambda cycles: cycles[3].wl_rise + benches.WL_DELAY),
    ("write_column", "wct_fall", lambda cycles: cycles[2].start + benches.WCT_FALL + benches.WCT_FALL_DELAY),
    ("write_row", "write_wl", lambda cycles: cycles[2].wl_rise + benches.WL_DELAY),
])
def test_onsets_are_taken_from_their_events(name, event, when):
    plan = benches.strikex_bench(name)
    group = plan["groups"][name]
    for column in group["columns"]:
        if column.case.event == event:
            assert when(group["cycles"]) - column.t0 == pytest.approx(column.case.lead)


def test_event_that_the_sequence_lacks_is_refused():
    cycles, _ = benches.review_sequence("near_refresh")
    with pytest.raises(benches.BenchError, match="no event"):
        benches.review_event("near_refresh", "wct_rise", cycles)


def test_deck_refuses_cases_of_another_set():
    case = strike.ReviewCase("d", 1, 0, "write_row", "write_wl", 1.0)
    with pytest.raises(benches.BenchError, match="write_row"):
        benches.strikex_bench("near_refresh", [case])
    with pytest.raises(benches.BenchError):
        benches.strikex_bench("near_refresh", [])
    with pytest.raises(benches.BenchError):
        benches.strikex_bench("near_refresh", ends=("middle",))


# at tt, one case for each onset of each set, at the low end

def one_per_onset(name):
    return [strike.ReviewCase("d", -1, 1, name, event, lead) for event, lead in strike.SETS[name]]


@pytest.mark.parametrize("name", list(strike.SETS))
def test_each_onset_lands_at_its_event_within_one_step(tmp_path, name):
    deck = tmp_path / "deck.sp"
    deck.write_text(benches.render_strikex(name, one_per_onset(name), ["low"],
                                           sizes_path=ROOT / "sizes" / "default.json"))
    labels = [f"stim_{strike.onset_label(name, event, lead)}_ps" for event, lead in strike.SETS[name]]
    assert set(labels) <= set(benches.FIGURES["strikex"])
    run = ngspice.run(deck, labels + ["flips"], "tt", ROOT / "signoff" / "hard11t.spice", tmp_path / "tt")
    for (event, lead), label in zip(strike.SETS[name], labels):
        # each onset lead is printed as the time from the strike to its event; one step is 20 ps
        assert run.figures[label] == pytest.approx(lead * 1000, abs=20), label


def test_an_event_that_never_comes_fails(tmp_path, monkeypatch):
    # the periodic refresh taken out of the stimulus, so its cycle has no rise to measure
    original = benches.stimuli

    def without_periodic(columns, cycles, **levels):
        wordlines, lines = original(columns, cycles, **levels)
        for cycle in cycles:
            if cycle.kind == "periodic":
                for line in lines.values():
                    for kind in ("rf", "rfb"):
                        pulse = (cycle.periodic_rise - 0.1, cycle.periodic_rise + 1.2)
                        line[kind].points = [(time, level) for time, level in line[kind].points
                                             if not pulse[0] < time < pulse[1]]
        return wordlines, lines

    monkeypatch.setattr(benches, "stimuli", without_periodic)
    deck = tmp_path / "deck.sp"
    deck.write_text(benches.render_strikex("near_refresh", one_per_onset("near_refresh")[:1], ["low"],
                                           sizes_path=ROOT / "sizes" / "default.json"))
    assert "meas tran ev_periodic" in deck.read_text()
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, ["stim_nr_pr1_ps", "flips"], "tt", ROOT / "signoff" / "hard11t.spice", tmp_path / "tt")


@pytest.mark.parametrize("name", list(benches.STRIKEX_DECKS))
def test_committed_decks_are_the_rendered_ones(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == benches.render(name)


# the merge of the decks of each set

def deck_figures(name, **changes):
    figures = {"flips_low": 0, "flips_high": 0, "restore_pct_low": 0.0, "restore_pct_high": 0.0,
               "restore_pct_late": 5.0, "excursion_v": 0.5, "excursion_ns": 7.0, "charge_error_pct": 0.03,
               "hold_compare_mv": 0.0, "held_cases": 10, "margin_held_mv": 300.0, "margin_lost_mv": 1e9}
    for label in strikerun.stimuli(name):
        figures[label] = 100.0
    figures.update(changes)
    return figures


def decks(**changes):
    return {name: deck_figures(name, **changes.get(name, {})) for name in benches.STRIKEX_DECKS}


def test_each_set_is_split_into_one_deck_for_each_onset():
    assert len(benches.STRIKEX_DECKS) == 16
    decided = [pair for name in benches.STRIKEX_DECKS for pair in strikerun.expected_cases(name)]
    assert len(decided) == 456
    assert set(decided) == {(case.name, end) for case in strike.review_cases() for end in strike.WINDOW}
    for name in benches.STRIKEX_DECKS:
        assert len({(case.event, case.lead) for case in benches.deck_cases(name)}) == 1
        assert strikerun.stimuli(name) == [f"stim_{name.removeprefix('strikex_')}_ps"]


def test_a_case_with_a_periodic_is_decided_by_its_twin():
    cases = benches.deck_cases("strikex_wc_wl0")
    assert len(cases) == 24 and sum(case.periodic for case in cases) == 12
    columns = benches.strikex_bench("write_column", cases)["groups"]["write_column"]["columns"]
    assert len(columns) == 24
    for column in columns:
        assert not column.case.periodic
        assert column.aliases == [dataclasses.replace(column.case, periodic=True)]
    # alone, a case with a PERIODIC has a column of its own
    alone = [case for case in cases if case.periodic][:1]
    columns = benches.strikex_bench("write_column", alone)["groups"]["write_column"]["columns"]
    assert [column.case for column in columns] == alone * 2 and not columns[0].aliases
    # the deck prints a case line for each, and counts each in its totals
    deck = benches.render("strikex_wc_wl0")
    assert deck.count('echo "case c0 ') == 2 and deck.count("also decides") == 24


def test_strikex_merge_gives_every_figure_of_each_set():
    merged = strikerun.merge_strikex(decks(strikex_wr_wl1={"flips_high": 2, "flips_low": 1},
                                           strikex_wr_wl0p2={"flips_high": 1},
                                           strikex_aw_rd1={"restore_pct_low": 7.5, "restore_pct_high": 6.0},
                                           strikex_wc_wl0={"stim_wc_wl0_ps": 3.5}))
    assert list(merged) == benches.FIGURES["strikex"]
    assert merged["flips_write_row"] == 3 and merged["flips_write_row_low"] == 1
    assert merged["flips_write_row_high"] == 3
    assert merged["flips_near_refresh"] == 0
    assert merged["restore_pct_after_write"] == 7.5
    assert merged["stim_wc_wl0_ps"] == 3.5 and merged["stim_wc_wl0p2_ps"] == 100.0


@pytest.mark.parametrize("order", ["first less", "last less"])
def test_strikex_margin_is_the_least_over_the_sets_and_each_set_keeps_its_own(order):
    first, last = (20.0, 90.0) if order == "first less" else (90.0, 20.0)
    merged = strikerun.merge_strikex(decks(strikex_nr_pr1={"margin_held_mv": first},
                                           strikex_wr_wl0p2={"margin_held_mv": last}))
    assert merged["margin_mv"] == 20.0
    assert merged["margin_near_refresh_mv"] == first and merged["margin_write_row_mv"] == last


@pytest.mark.parametrize("order", ["first less", "last less"])
def test_a_set_margin_is_the_least_over_its_decks(order):
    first, last = (40.0, 70.0) if order == "first less" else (70.0, 40.0)
    merged = strikerun.merge_strikex(decks(strikex_aw_wctr0={"margin_held_mv": first},
                                           strikex_aw_rd0p2={"margin_held_mv": last}))
    assert merged["margin_after_write_mv"] == 40.0 and merged["margin_near_refresh_mv"] == 300.0


@pytest.mark.parametrize("figure", ["restore_pct_late", "excursion_v", "excursion_ns", "charge_error_pct"])
@pytest.mark.parametrize("order", ["first greater", "last greater"])
def test_strikex_takes_the_greatest_over_the_sets(figure, order):
    first, last = (9.0, 2.0) if order == "first greater" else (2.0, 9.0)
    merged = strikerun.merge_strikex(decks(strikex_nr_pr1={figure: first}, strikex_wr_wl1={figure: last}))
    assert merged[figure] == 9.0


@pytest.mark.parametrize("order", ["first greater", "last greater"])
def test_restore_after_a_write_is_the_greatest_of_the_sets_decks(order):
    first, last = (9.0, 2.0) if order == "first greater" else (2.0, 9.0)
    merged = strikerun.merge_strikex(decks(strikex_aw_wctr0={"restore_pct_high": first},
                                           strikex_aw_rd1={"restore_pct_high": last},
                                           strikex_nr_pr1={"restore_pct_low": 11.0}))
    assert merged["restore_pct_after_write"] == 9.0


def test_strikex_set_with_every_case_flipped_gives_a_lost_margin():
    flipped = {"held_cases": 0, "margin_held_mv": 1e9, "margin_lost_mv": -300.0, "flips_low": 24, "flips_high": 24}
    changes = {name: dict(flipped) for name, onset in benches.STRIKEX_DECKS.items() if onset[0] == "write_column"}
    merged = strikerun.merge_strikex(decks(**changes))
    assert merged["margin_write_column_mv"] == -300.0 and merged["flips_write_column"] == 72
    # the other sets held, so the bench's margin is the least held one
    assert merged["margin_mv"] == 300.0
    # one deck of the set held, so the set's margin is a held one
    changes["strikex_wc_wl0p2"] = {}
    merged = strikerun.merge_strikex(decks(**changes))
    assert merged["margin_write_column_mv"] == 300.0 and merged["flips_write_column"] == 48


def test_strikex_merge_without_a_deck_or_a_figure_fails():
    parts = decks()
    del parts["strikex_aw_rd1"]
    with pytest.raises(ngspice.SimError, match="strikex_aw_rd1"):
        strikerun.merge_strikex(parts)
    parts = decks()
    del parts["strikex_nr_pr0"]["stim_nr_pr0_ps"]
    with pytest.raises(ngspice.SimError, match="stim_nr_pr0_ps"):
        strikerun.merge_strikex(parts)


# the after-write cases against the probe of V1 (doc/probes/v1.sp), at its sizes, levels and timing

V1_CASES = {"dn_s1_aw_wctr0": "v1.dn_s1_wct", "dn_s1_aw_rf0p2": "v1.dn_s1_refresh",
            "dp_s0_aw_wctr0": "v1.dp_s0_wct", "dp_s0_aw_rf0p2": "v1.dp_s0_refresh"}


def v1_timing(monkeypatch):
    """The probe's write: a 1.5 ns wordline that falls 0.2 ns before WCT rises, and the refresh
    after the write 0.5 ns after WCT's rise, in 5 ns cycles."""
    def wl_fall(cycle):
        return cycle.wct_rise - 0.2 if cycle.kind == "write" else cycle.wl_rise + benches.READ_WIDTH

    monkeypatch.setattr(benches.Cycle, "wl_fall", property(wl_fall))
    for name, value in {"WRITE_WINDOW": 1.7, "AFTER_WRITE": 0.5, "RELEASE_AFTER_FALL": 1.1, "CYCLE": 5.0}.items():
        monkeypatch.setattr(benches, name, value)


def test_after_write_cases_flip_as_the_v1_probe(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    from virsel import netlist

    sizes = ROOT / "sizes" / "trials" / "m8_0p3.json"
    cell = tmp_path / "hard11t.spice"
    cell.write_text(netlist.hard11t(sizes))
    v1_timing(monkeypatch)
    cases = [case for case in strike.review_cases(["after_write"]) if case.name in V1_CASES]
    text = benches.render_strikex("after_write", cases, ["low"], sizes_path=sizes)
    assert text.count("vpp_low=2.4 vnn_low=-1.5") == 1
    deck = tmp_path / "strikex.sp"
    deck.write_text(text.replace("vpp_low=2.4 vnn_low=-1.5", "vpp_low=2.0 vnn_low=-1.05"))
    probe_figures = [f"{name}.{figure}" for name in V1_CASES.values() for figure in ("flip", "d_low_v", "d_high_v")]

    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(ngspice.run, deck, ["flips", "stim_aw_wctr0_ps", "stim_aw_rf0p2_ps"], "tt", cell,
                            tmp_path / "bench")
        probe = pool.submit(ngspice.run, ROOT / "doc" / "probes" / "v1.sp", probe_figures, "tt", cell,
                            tmp_path / "probe")
        bench, probe = bench.result(), probe.result()

    lines = {line.split()[2]: line.split() for line in bench.log.splitlines() if line.startswith("case ")}
    assert sorted(lines) == sorted(V1_CASES)
    flips = {name: int(float(lines[name][5])) for name in lines}
    # the probe flips as the review found (the stored 1 at both onsets, the stored 0 at the refresh's),
    # and holds the stored 0 struck at WCT's rise
    assert {name: int(probe.figures[f"{label}.flip"]) for name, label in V1_CASES.items()} == {
        "dn_s1_aw_wctr0": 1, "dn_s1_aw_rf0p2": 1, "dp_s0_aw_wctr0": 0, "dp_s0_aw_rf0p2": 1}
    assert flips == {name: int(probe.figures[f"{label}.flip"]) for name, label in V1_CASES.items()}
    # the case that held came as close in both: d's furthest rise above VDD/2
    held = lines["dp_s0_aw_wctr0"]
    assert float(held[-1]) == pytest.approx(600 - probe.figures["v1.dp_s0_wct.d_high_v"] * 1000, abs=10)
    assert bench.figures["stim_aw_wctr0_ps"] == pytest.approx(0, abs=20)
    assert bench.figures["stim_aw_rf0p2_ps"] == pytest.approx(200, abs=20)
