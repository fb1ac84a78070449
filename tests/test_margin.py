"""strike.margin_mv: drawn waveforms through both transients, and the bench at tt."""

import shutil
import subprocess
from pathlib import Path

import pytest

from virsel import benches, netlist, ngspice, strike

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
HALF = VDD / 2

# the hold columns are decided in the first transient and the read columns in the second, as
# in the bench, so every case here goes through carry and restore_totals
DECK = """strike margin on drawn waveforms
.param vdd=1.2 q_strike=20e-15 tau_rise=20e-12 tau_fall=200e-12
Vvdd vdd 0 1.2
Vq_strike q_strike_level 0 {q_strike}
Vwl_hold wl0_hold 0 PWL(0 0 1.99n 0 2.01n 1.2 2.99n 1.2 3.01n 0)
Vwl_read wl0_read 0 PWL(0 0 1.99n 0 2.01n 1.2 2.99n 1.2 3.01n 0)
{%- for column in columns %}
.subckt fake_{{ column.name }} vss
{%- for node, wave in waves[column.name].items() %}
V{{ node }} {{ node }} vss PWL({{ wave }})
{%- endfor %}
.ends fake_{{ column.name }}
X{{ column.name }}_0 0 fake_{{ column.name }}
{{ struck.source(column.name, "x" ~ column.name ~ "_0." ~ column.case.node, column.case.sign, column.t0) }}
{%- endfor %}

.control
set num_threads=1
{%- for group in ["hold", "read"] %}
tran 1p 7n 0 5p
let half = v(vdd)[0] / 2
let vdd_level = v(vdd)[0]
let q_level = v(q_strike_level)[0]
{%- if group == "hold" %}
{{ struck.totals(ends) }}
{%- else %}
{{ struck.restore_totals(ends) }}
{%- endif %}
meas tran {{ group }}_rise when v(wl0_{{ group }})=$&half rise=1
meas tran {{ group }}_fall when v(wl0_{{ group }})=$&half fall=1 from=$&{{ group }}_rise
let {{ group }}_check = {{ group }}_fall + 3e-9
{%- for column in columns if column.group == group %}
{{ struck.case(column, group, 6.8) }}
{%- endfor %}
{%- if group == "hold" %}
{{ struck.carry(ends) }}
{%- endif %}
{%- endfor %}
{{ struck.report(ends) }}
.endc
.end
"""

# strike at 1.0 ns, wordline 50% at 2.0 and 3.0 ns, so the flip check is at 6.0 ns
T0 = 1.0
CHECK = 6.0


def cell(state, d=(), db=()):
    """A cell holding state, with d and db taken through each (time in ns, level) in order."""
    one = VDD if state else 0.0
    rail = 0.0 if state else VDD

    def wave(level, moves):
        return f"0 {level:g}" + "".join(f" {time:g}n {value:g}" for time, value in moves)

    return {"d": wave(one, d), "db": wave(VDD - one, db), "a1": f"0 {rail:g}", "a2": f"0 {rail:g}"}


def bump(start, level, length, settle=0.02):
    """Out to level from start (ns), held for length ns and back, each edge settle ns long."""
    return (start, None), (start + settle, level), (start + settle + length, level), (start + 2 * settle + length, None)


def moves(state, *points):
    """points with None standing for the level that state keeps on d."""
    rest = VDD if state else 0.0
    return [(time, rest if level is None else level) for time, level in points]


def run_deck(folder, cases, edit=None):
    """cases: (case, group, waves) for each column; edit may change the rendered deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    columns = [benches.StrikeColumn(f"c{index}", case, "low", group, T0)
               for index, (case, group, _) in enumerate(cases)]
    waves = {column.name: wave for column, (_, _, wave) in zip(columns, cases)}
    template = netlist.environment().from_string('{% import "strike.j2" as struck %}' + DECK)
    deck = template.render(columns=columns, waves=waves, ends=["low"])
    if edit:
        deck = edit(deck)
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    ngspice.check_log(log, folder)
    return ngspice.parse_figures(log, ["margin_mv", "flips"]), case_margins(log)


def case_margins(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("case "):
            fields = line.split()
            if fields[-2] != "margin":
                raise AssertionError(f"no margin at the end of {line!r}")
            found[fields[1]] = float(fields[-1])
    return found


D0 = strike.Case("d", 1, 0, 1.0)
D1 = strike.Case("d", -1, 1, 1.0)
HOLD0 = strike.Case("a2", -1, 0, strike.HOLD)


# limits

@pytest.mark.parametrize("group", ["hold", "read"])
@pytest.mark.parametrize("state, level, flips, margin", [
    (0, 0.599, 0, 1.0), (0, 0.601, 1, -1.0), (1, 0.601, 0, 1.0), (1, 0.599, 1, -1.0),
], ids=["0 just holds", "0 just flips", "1 just holds", "1 just flips"])
def test_margin_just_above_and_below_zero(tmp_path, group, state, level, flips, margin):
    # d moves at 5.9 ns and stays to the check, db stays on its side
    case = strike.Case("d", 1 if state == 0 else -1, state, strike.HOLD if group == "hold" else 1.0)
    wave = cell(state, d=moves(state, (5.9, None), (5.95, level)))
    figures, cases = run_deck(tmp_path, [(case, group, wave)])
    assert figures["flips"] == flips
    # a lone case that flipped gives its own distance, which is negative
    assert figures["margin_mv"] == pytest.approx(margin, abs=0.05)
    assert cases["c0"] == pytest.approx(margin, abs=0.05)


def test_flip_is_left_out_of_the_margin(tmp_path):
    cases = [(D0, "read", cell(0, d=moves(0, (5.9, None), (5.95, 0.601)))),
             (D0, "hold", cell(0, d=moves(0, *bump(4.0, 0.4, 0.5))))]
    figures, margins = run_deck(tmp_path, cases)
    assert figures["flips"] == 1
    assert figures["margin_mv"] == pytest.approx(200.0, abs=0.05)
    assert margins["c0"] == pytest.approx(-1.0, abs=0.05)


def test_held_crossing_gives_a_negative_margin(tmp_path):
    # d crossed VDD/2 and came back before the check, so the case holds at -10 mV
    figures, _ = run_deck(tmp_path, [(D0, "read", cell(0, d=moves(0, *bump(4.0, 0.61, 0.5))))])
    assert figures["flips"] == 0
    assert figures["margin_mv"] == pytest.approx(-10.0, abs=0.05)


def test_flip_through_db_alone_is_negative(tmp_path):
    # d stays at 0, db is low at the check, and the figure comes from db
    wave = cell(0, db=[(5.9, VDD), (5.95, 0.5)])
    figures, margins = run_deck(tmp_path, [(D0, "read", wave)])
    assert figures["flips"] == 1
    assert figures["margin_mv"] == pytest.approx(-100.0, abs=0.05)
    assert margins["c0"] == pytest.approx(600.0, abs=0.05)


@pytest.mark.parametrize("group", ["hold", "read"])
@pytest.mark.parametrize("start", [T0 - 0.06, CHECK + 0.005], ids=["before the strike", "after the check"])
def test_excursion_outside_the_window_is_left_out(tmp_path, group, start):
    # to 0.55 V and back, with its last or first point 5 ps outside the window
    case = HOLD0 if group == "hold" else D0
    wave = cell(0, d=moves(0, *bump(start, 0.55, 0.015)))
    figures, _ = run_deck(tmp_path, [(case, group, wave)])
    assert figures["margin_mv"] == pytest.approx(600.0, abs=0.05)


@pytest.mark.parametrize("group", ["hold", "read"])
@pytest.mark.parametrize("start", [T0 + 0.005, CHECK - 0.06], ids=["after the strike", "before the check"])
def test_excursion_inside_the_window_counts(tmp_path, group, start):
    case = HOLD0 if group == "hold" else D0
    wave = cell(0, d=moves(0, *bump(start, 0.55, 0.015)))
    figures, _ = run_deck(tmp_path, [(case, group, wave)])
    assert figures["margin_mv"] == pytest.approx(50.0, abs=0.05)


# the least of unequal margins

@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_least_margin_in_one_transient(tmp_path, first, second):
    cases = [(D0, "read", cell(0, d=moves(0, *bump(2.5, first, 0.5)))),
             (strike.Case("db", 1, 0, 1.0), "read", cell(0, d=moves(0, *bump(2.5, second, 0.5))))]
    figures, margins = run_deck(tmp_path, cases)
    assert figures["margin_mv"] == pytest.approx(200.0, abs=0.05)
    assert sorted(margins.values()) == pytest.approx([200.0, 300.0], abs=0.05)


@pytest.mark.parametrize("hold, read", [(0.4, 0.3), (0.3, 0.4)], ids=["read lower", "hold lower"])
def test_least_margin_across_the_transients(tmp_path, hold, read):
    cases = [(HOLD0, "hold", cell(0, d=moves(0, *bump(2.5, hold, 0.5)))),
             (D0, "read", cell(0, d=moves(0, *bump(2.5, read, 0.5))))]
    figures, _ = run_deck(tmp_path, cases)
    assert figures["margin_mv"] == pytest.approx(200.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.8, 0.9), (0.9, 0.8)])
def test_least_margin_storing_1(tmp_path, first, second):
    cases = [(D1, "read", cell(1, d=moves(1, *bump(2.5, first, 0.5)))),
             (D1, "hold", cell(1, d=moves(1, *bump(2.5, second, 0.5))))]
    figures, _ = run_deck(tmp_path, cases)
    assert figures["margin_mv"] == pytest.approx(200.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.601, 0.65), (0.65, 0.601)])
def test_every_case_flipped_gives_the_least(tmp_path, first, second):
    cases = [(D0, "hold", cell(0, d=moves(0, (5.9, None), (5.95, first)))),
             (D0, "read", cell(0, d=moves(0, (5.9, None), (5.95, second))))]
    figures, _ = run_deck(tmp_path, cases)
    assert figures["flips"] == 2
    assert figures["margin_mv"] == pytest.approx(-50.0, abs=0.05)


# missing and garbled

@pytest.mark.parametrize("node", ["d", "db"])
def test_missing_node_fails_the_run(tmp_path, node):
    # only the margin's own measure names the node that is not there
    def edit(deck):
        line = f" v(xc0_0.{node}) from=1n to=$&read_check"
        assert deck.count(line) == 1
        return deck.replace(line, f" v(xc0_0.{node}x) from=1n to=$&read_check")

    with pytest.raises(ngspice.SimError):
        run_deck(tmp_path, [(D0, "read", cell(0))], edit=edit)


@pytest.mark.parametrize("text", ["margin_mv = nan", "margin_mv = 12.5.1", "margin_mv =", "flips = 0",
                                  "margin_mv = 3\nmargin_mv = 4"])
def test_garbled_or_missing_margin_fails(text):
    with pytest.raises(ngspice.SimError):
        ngspice.parse_figures(text, ["margin_mv", "flips"])


# the bench at tt

def test_bench_prints_the_least_held_margin(tmp_path):
    cases = [strike.Case("a2", -1, 0, strike.HOLD), strike.Case("db", -1, 1, 0.2)]
    deck = tmp_path / "strike.sp"
    deck.write_text(benches.render_strike(cases, ["low"], sizes_path=ROOT / "sizes" / "default.json"))
    run = ngspice.run(deck, ["flips", "margin_mv"], "tt", netlist=ROOT / "signoff" / "hard11t.spice",
                  folder=tmp_path / "tt")
    margins = case_margins(run.log)
    assert len(margins) == 2
    assert run.figures["flips"] == 0
    assert run.figures["margin_mv"] == pytest.approx(min(margins.values()), abs=0.01)
    assert 0 < run.figures["margin_mv"] < HALF * 1000
