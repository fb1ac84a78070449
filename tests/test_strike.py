"""Strike cases, the strike bench's decisions and its reduced, batched columns."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from virsel import benches, netlist, ngspice, strike, strikerun

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
Q = 20e-15

DECISION = """strike decisions on drawn waveforms
.param vdd=1.2 q_strike=20e-15 tau_rise=20e-12 tau_fall=200e-12
Vvdd vdd 0 1.2
Vq_strike q_strike_level 0 {q_strike}
Vwl wl0_read 0 PWL(0 0 1.99n 0 2.01n 1.2 2.99n 1.2 3.01n 0)
{%- for column in columns %}
.subckt fake_{{ column.name }} vss
{%- for node in ["d", "db", "a1", "a2"] %}
{%- if node in waves[column.name] %}
V{{ node }} {{ node }} vss PWL({{ waves[column.name][node] }})
{%- endif %}
{%- endfor %}
.ends fake_{{ column.name }}
X{{ column.name }}_0 0 fake_{{ column.name }}
{{ struck.source(column.name, "x" ~ column.name ~ "_0." ~ column.case.node, column.case.sign, column.t0) }}
{%- endfor %}

.control
set num_threads=1
tran 1p 7n 0 5p
let half = v(vdd)[0] / 2
let vdd_level = v(vdd)[0]
let q_level = v(q_strike_level)[0]
meas tran read_rise when v(wl0_read)=$&half rise=1
meas tran read_fall when v(wl0_read)=$&half fall=1 from=$&read_rise
let read_check = read_fall + 3e-9
{{ struck.totals(ends) }}
{%- for column in columns %}
{{ struck.case(column, "read", 6.8) }}
{%- endfor %}
{{ struck.report(ends) }}
.endc
.end
"""

FIGURES = ["flips", "restore_pct", "restore_pct_late", "charge_error_pct", "excursion_v", "excursion_ns"]


def run_deck(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    ngspice.check_log(log, folder)
    return log


def held(state, d=None, a=None):
    """Cell waveforms: the data held, d moved to d at 5.9 ns, a1 and a2 set to a at 1.9 ns."""
    one = VDD if state else 0.0
    d_end = one if d is None else d
    rail = 0.0 if state else VDD
    a_end = rail if a is None else a
    return {
        "d": f"0 {one} 5.9n {one} 5.95n {d_end}",
        "db": f"0 {VDD - one} 5.9n {VDD - one} 5.95n {VDD - d_end}",
        "a1": f"0 {rail} 1.9n {rail} 1.95n {a_end}",
        "a2": f"0 {rail}",
    }


def decide(tmp_path, cases, ends=None):
    """cases: (case, end, waves) for each column; the strike starts at 1.0 ns."""
    columns = [benches.StrikeColumn(f"c{index}", case, end, "read", 1.0)
               for index, (case, end, _) in enumerate(cases)]
    waves = {column.name: wave for column, (_, _, wave) in zip(columns, cases)}
    template = netlist.environment().from_string('{% import "strike.j2" as struck %}' + DECISION)
    ends = ends or sorted({end for _, end, _ in cases})
    log = run_deck(tmp_path, template.render(columns=columns, waves=waves, ends=ends))
    return ngspice.parse_figures(log, FIGURES + [f"flips_{end}" for end in ends])


# the case list

def test_main_cases_are_48_legal_and_distinct():
    cases = strike.main_cases()
    assert len(cases) == 48 and len(set(cases)) == 48
    assert {(case.node, case.sign) for case in cases} == {("a1", 1), ("a2", -1), ("d", 1), ("d", -1),
                                                          ("db", 1), ("db", -1)}
    for onset in (strike.HOLD,) + strike.ONSETS:
        assert sum(case.onset == onset for case in cases) == 12
    assert sum(case.restored for case in cases) == 24


@pytest.mark.parametrize("node, sign, state, onset", [
    ("a1", -1, 0, 1.0), ("a2", 1, 1, strike.HOLD), ("x", 1, 0, 1.0), ("d", 0, 0, 1.0),
    ("d", 1, 2, 1.0), ("db", -1, 0, 0.3), ("db", -1, 0, "later"),
], ids=["a1 negative", "a2 positive", "unknown node", "no sign", "bad state", "onset off the list", "bad hold"])
def test_illegal_case_is_refused(node, sign, state, onset):
    with pytest.raises(strike.StrikeError):
        strike.Case(node, sign, state, onset)


def test_bench_refuses_bad_case_lists():
    case = strike.Case("d", 1, 0, 1.0)
    with pytest.raises(benches.BenchError):
        benches.strike_bench([case, case])
    with pytest.raises(benches.BenchError):
        benches.strike_bench([])
    with pytest.raises(benches.BenchError):
        benches.strike_bench([case], ends=("low", "middle"))


# batching

def test_every_case_runs_once_at_each_window_end():
    plan = benches.strike_bench()
    columns = [column for group in plan["groups"].values() for column in group["columns"]]
    assert len(columns) == 96
    for end in strike.WINDOW:
        assert sorted(column.case.name for column in columns if column.end == end) == \
            sorted(case.name for case in strike.main_cases())
    assert len({column.name for column in columns}) == 96


def test_onsets_land_before_the_wordline_and_hold_waits_a_full_refresh_interval():
    plan = benches.strike_bench()
    read = plan["groups"]["read"]
    rise = read["cycles"][2].wl_rise + benches.WL_DELAY
    for column in read["columns"]:
        assert rise - column.t0 == pytest.approx(column.case.onset)

    hold = plan["groups"]["hold"]
    release = hold["cycles"][1].wl_rise + benches.HOLD + benches.RELEASE_EDGE / 2
    next_refresh = hold["cycles"][2].wl_rise - benches.LEAD
    for column in hold["columns"]:
        assert column.t0 - release == pytest.approx(strike.HOLD_AFTER_REFRESH)
        assert next_refresh - column.t0 == pytest.approx(strike.T_REF)
    # the second transient starts after the strikes it compares have ended
    assert plan["first_stop"] >= hold["compare"]


def test_each_column_is_written_across_its_data_first():
    plan = benches.strike_bench()
    for group in plan["groups"].values():
        for column in group["columns"]:
            assert column.roles[0] == f"write{column.case.state}"
            assert column.start == 1 - column.case.state


def test_reduced_deck_keeps_only_access_devices_on_untouched_rows():
    deck = benches.render_strike([strike.Case("d", 1, 0, 1.0)], ["low"])
    cells = [line for line in deck.splitlines() if line.startswith("X") and line.endswith(" hard11t")]
    assert len(cells) == 1
    assert "strike_access rows=14" in deck and "strike_access rows=1" in deck
    full = benches.render_strike([strike.Case("d", 1, 0, 1.0)], ["low"], full=True)
    assert sum(line.endswith(" hard11t") for line in full.splitlines() if line.startswith("X")) == 16


@pytest.mark.parametrize("name", list(benches.STRIKE_DECKS))
def test_committed_decks_are_the_rendered_ones(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == benches.render(name)


def test_each_deck_holds_one_onset_and_together_every_case_once():
    decided = {}
    for name, onset in benches.STRIKE_DECKS.items():
        group = "hold" if onset == strike.HOLD else "read"
        plan = benches.strike_bench(benches.deck_cases(name))
        assert list(plan["groups"]) == [group]
        assert {column.case.onset for column in plan["groups"][group]["columns"]} == {onset}
        decided[name] = {(column.case.name, column.end) for column in plan["groups"][group]["columns"]}
    assert [len(cases) for cases in decided.values()] == [24, 24, 24, 24]
    assert sum(len(cases) for cases in decided.values()) == len(set().union(*decided.values()))
    assert set().union(*decided.values()) == {
        (column.case.name, column.end) for group in benches.strike_bench()["groups"].values() for column in group["columns"]}
    # only the hold deck waits a refresh interval
    assert "tran 5p 113.8n" in benches.render("strike_hold")
    assert "113.8n" not in benches.render("strike_read_1p0")


# decisions on drawn waveforms

@pytest.mark.parametrize("state, d, flips", [
    (0, 0.599, 0), (0, 0.601, 1), (1, 0.601, 0), (1, 0.599, 1),
], ids=["0 kept", "0 lost", "1 kept", "1 lost"])
def test_flip_at_half_vdd(tmp_path, state, d, flips):
    case = strike.Case("d", 1, state, 1.0)
    figures = decide(tmp_path, [(case, "low", held(state, d=d))])
    assert figures["flips"] == flips


@pytest.mark.parametrize("state, a, over", [
    (0, VDD - 0.1212, True), (0, VDD - 0.1188, False), (0, VDD + 0.1212, True),
    (1, 0.1212, True), (1, 0.1188, False),
], ids=["0 short", "0 within", "0 above the rail", "1 short", "1 within"])
def test_restore_error_at_ten_percent(tmp_path, state, a, over):
    case = strike.Case("a1", 1, state, 1.0)
    figures = decide(tmp_path, [(case, "low", held(state, a=a))])
    assert (figures["restore_pct"] > 10) == over
    assert figures["restore_pct"] == pytest.approx(abs(a - (0 if state else VDD)) / VDD * 100, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.05, 0.084), (0.084, 0.05)])
def test_restore_takes_the_worst_case_and_end(tmp_path, first, second):
    early = strike.Case("a1", 1, 1, 1.0)
    late = strike.Case("a1", 1, 1, 0.2)
    cases = [(early, "low", held(1, a=first)), (early, "high", held(1, a=second)),
             (late, "low", held(1, a=0.3))]
    figures = decide(tmp_path, cases)
    assert figures["restore_pct"] == pytest.approx(7.0, abs=0.01)
    # a strike still flowing at the rise counts only in the late figure
    assert figures["restore_pct_late"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("lost", ["low", "high"])
def test_flips_read_the_worse_window_end(tmp_path, lost):
    case = strike.Case("db", -1, 0, 0.5)
    cases = [(case, end, held(0, d=0.9 if end == lost else None)) for end in ("low", "high")]
    figures = decide(tmp_path, cases)
    assert figures["flips"] == 1
    assert figures[f"flips_{lost}"] == 1


def test_flips_count_every_case(tmp_path):
    cases = [(strike.Case("d", 1, 0, 1.0), "low", held(0, d=0.9)),
             (strike.Case("db", 1, 0, 1.0), "low", held(0, d=0.9)),
             (strike.Case("a2", -1, 0, 1.0), "low", held(0))]
    assert decide(tmp_path, cases)["flips"] == 2


def beyond(level, length):
    """d of a cell storing 0 pushed to level from 1.1 ns for length ns."""
    wave = held(0)
    wave["d"] = f"0 0 1.1n 0 1.15n {level} {1.15 + length:g}n {level} {1.2 + length:g}n 0"
    return wave


@pytest.mark.parametrize("first, second", [((1.5, 0.5), (1.8, 2.0)), ((1.8, 2.0), (1.5, 0.5))])
def test_excursion_takes_the_highest_and_longest(tmp_path, first, second):
    case = strike.Case("d", 1, 0, 1.0)
    figures = decide(tmp_path, [(case, "low", beyond(*first)), (case, "high", beyond(*second))])
    assert figures["excursion_v"] == pytest.approx(0.6, abs=0.002)
    # above VDD from 1.1333 ns, on the way up to 1.8 V, to 3.1667 ns on the way down
    assert figures["excursion_ns"] == pytest.approx(2.0333, abs=0.02)
    assert figures["flips"] == 0


def test_missing_waveform_fails(tmp_path):
    wave = held(0)
    del wave["a1"]
    with pytest.raises(ngspice.SimError):
        decide(tmp_path, [(strike.Case("d", 1, 0, 1.0), "low", wave)])


@pytest.mark.parametrize("text", ["flips = nan", "flips = 1.0.0", "flips =", "restore_pct = 3"])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(ngspice.SimError):
        ngspice.parse_figures(text, ["flips", "restore_pct"])


# the strike's charge against Q, early and late in a run

CHARGE = """strike charge
.param q_strike=20e-15 tau_rise=20e-12 tau_fall=200e-12
Vnode node 0 0.6
{{ struck.source("early", "node", 1, early) }}
{{ struck.source("late", "node", -1, late) }}
Vmarks marks 0 PWL({{ marks }})
Rmarks marks 0 1k
.control
tran 5p {{ stop }}n 0 {{ tmax }}
meas tran q_early integ i(vstrike_early) from={{ early }}n to={{ early + 3 }}n
meas tran q_late integ i(vstrike_late) from={{ late }}n to={{ late + 3 }}n
.endc
.end
"""


@pytest.mark.parametrize("tmax, long, tolerance", [("20p", False, 0.01), ("1n", True, 0.002)],
                         ids=["20 ps step", "hold step"])
def test_delivered_charge_matches_q_early_and_late(tmp_path, tmax, long, tolerance):
    early, late = 0.3, 60.0
    marks = benches.strike_marks([], [early, late]) if long else benches.strike_marks([early, late])
    template = netlist.environment().from_string('{% import "strike.j2" as struck %}' + CHARGE)
    log = run_deck(tmp_path, template.render(early=early, late=late, stop=late + 4, marks=marks, tmax=tmax))
    figures = ngspice.parse_figures(log, ["q_early", "q_late"])
    assert figures["q_early"] == pytest.approx(Q, rel=tolerance)
    assert figures["q_late"] == pytest.approx(-Q, rel=tolerance)


# against the kit's models at tt

def case_lines(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("case "):
            fields = line.split()
            found[(fields[2], fields[3])] = {"flip": float(fields[5]), "restore": float(fields[7])}
    return found


def run_strike(folder, cases, ends, full=False, **steps):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "strike.sp"
    deck.write_text(benches.render_strike(cases, ends, full, sizes_path=ROOT / "sizes" / "default.json", **steps))
    return ngspice.run(deck, ["flips", "restore_pct"], "tt", netlist=ROOT / "signoff" / "hard11t.spice",
                   folder=folder / "tt")


def test_restore_error_agrees_with_a_5_ps_run(tmp_path):
    # a hold case, so the larger step of the long wait is checked as well
    case = [strike.Case("a1", 1, 1, strike.HOLD)]
    coarse = case_lines(run_strike(tmp_path / "coarse", case, ["low"]).log)
    fine = case_lines(run_strike(tmp_path / "fine", case, ["low"], tmax=0.005, hold_tmax=0.005).log)
    key = (case[0].name, "low")
    assert coarse[key]["restore"] > 1.0
    assert coarse[key]["restore"] == pytest.approx(fine[key]["restore"], abs=1.0)
    assert coarse[key]["flip"] == fine[key]["flip"]


# a reduced column's restore error may lie this far from a full column's, in points of VDD
RESTORE_POINTS = 0.05


@pytest.mark.xdist_group("strike_tt")
def test_reduced_batched_decks_agree_with_full_columns(tmp_path, strike_tt):
    # the full decks run at the low end of the window, where most cases are closest to their limits
    cases = strike.main_cases()
    batched = case_lines(strike_tt["split"].log)
    assert len(batched) == 96
    ends = ["low"]

    def single(item):
        case, end = item
        folder = tmp_path / f"full_{case.name}_{end}"
        return case_lines(run_strike(folder, [case], [end], full=True).log)

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(single, [(case, end) for end in ends for case in cases]))

    differences = []
    for result in results:
        (key, full), = result.items()
        reduced = batched[key]
        if full["flip"] != reduced["flip"] or abs(full["restore"] - reduced["restore"]) > RESTORE_POINTS:
            differences.append(f"{key}: full {full}, reduced and batched {reduced}")
    assert not differences, "\n".join(differences)
