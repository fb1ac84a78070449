"""The 6T peer's strike bench: its cases, its deck, its decisions on drawn waveforms and runs at tt."""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from virsel import benches, ngspice, strike, strike6t
from virsel import sizes as sizing
from virsel.strike6t import Case

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sram6t.json"
NETLIST = ROOT / "signoff" / "sram6t.spice"
VDD = 1.2
Q = 20e-15
HOLD = strike.HOLD


# the case list

def test_cases_are_32_distinct_and_each_name_is_printed_once():
    cases = strike6t.all_cases()
    assert len(cases) == 32 and len(set(cases)) == 32
    assert {(case.node, case.sign, case.state) for case in cases} == {
        (node, sign, state) for node in ("d", "db") for sign in (1, -1) for state in (0, 1)}
    for onset in (HOLD,) + strike.ONSETS:
        assert sum(case.onset == onset for case in cases) == 8
    names = [case.name for case in cases]
    assert len(set(names)) == 32
    assert {"dp_s0_hold", "dbn_s1_0p2", "dn_s1_1", "dbp_s0_0p5"} <= set(names)
    deck = strike6t.render(sizes_path=SIZES)
    for name in names:
        assert len(re.findall(rf'^echo "case c\d+ {name} ', deck, re.MULTILINE)) == 1, name


@pytest.mark.parametrize("node, sign, state, onset, message", [
    ("a1", 1, 0, 1.0, "no 6T strike node 'a1'; the nodes are d, db"),
    ("D", -1, 1, HOLD, "no 6T strike node 'D'"),
    ("d", 0, 0, 1.0, r"sign is \+1 or -1, not 0"),
    ("d", 2, 0, 1.0, r"sign is \+1 or -1, not 2"),
    ("d", True, 0, 1.0, r"sign is \+1 or -1, not True"),
    ("db", 1, 2, 0.5, "stored state is 0 or 1, not 2"),
    ("db", 1, -1, 0.5, "stored state is 0 or 1, not -1"),
    ("d", 1, 0, 0.3, "onset 0.3 is neither 'hold' nor one of 1, 0.5, 0.2 ns"),
    ("d", 1, 0, 0.0, "onset 0.0 is neither"),
    ("db", -1, 1, "later", "onset 'later' is neither"),
], ids=["11T node", "capital node", "no sign", "sign 2", "boolean sign", "state 2", "state -1", "onset 0.3",
        "onset 0", "bad hold"])
def test_a_bad_case_is_refused_with_its_message(node, sign, state, onset, message):
    with pytest.raises(strike.StrikeError, match=message):
        Case(node, sign, state, onset)


def test_bench_refuses_bad_case_lists():
    case = Case("d", 1, 0, 1.0)
    with pytest.raises(benches.BenchError, match="listed twice"):
        strike6t.bench([case, case])
    with pytest.raises(benches.BenchError, match="at least one case"):
        strike6t.bench([])
    with pytest.raises(benches.BenchError, match="not a 6T strike case"):
        strike6t.bench([strike.Case("d", 1, 0, 1.0)])
    with pytest.raises(benches.BenchError, match="the cases or a plan, not both"):
        strike6t.render([case], plan=strike6t.bench([case]))


# timing

def test_onsets_land_before_the_read_and_hold_waits_5_ns_each_way():
    plan = strike6t.bench()
    cycles = plan["cycles"]
    assert [(cycle.kind, cycle.row) for cycle in cycles] == [("write", 0), ("read", 1), ("read", 0)]
    rise = plan["measured"].wl_rise + benches.WL_DELAY
    row1_fall = cycles[1].wl_fall + benches.WL_DELAY
    for column in plan["columns"]:
        if column.case.onset == HOLD:
            assert column.t0 - row1_fall == pytest.approx(5.0)
            assert rise - column.t0 == pytest.approx(5.0)
        else:
            assert rise - column.t0 == pytest.approx(column.case.onset)
        assert column.roles == [f"write{column.case.state}", "read", "read"]
        assert column.start == column.others == 1 - column.case.state
    assert [(column.name, column.state) for column in plan["unstruck"]] == [("u0", 0), ("u1", 1)]


def test_a_moved_strike_time_moves_the_strike_and_its_measurements():
    plan = strike6t.bench([Case("d", -1, 1, 0.5)])
    plan["columns"][0].t0 = 12.3456
    deck = strike6t.render(plan=plan, sizes_path=SIZES)
    assert "max(time-12.3456e-9,0)" in deck
    assert "meas tran c0_q integ i(vstrike_c0) from=12.3456n to=15.3456n" in deck
    assert "meas tran c0_d_far min v(xc0_0.d) from=12.3456n to=$&read_check" in deck
    assert "let onset_0p5_ps = (read_rise - 12.3456e-9) * 1e12" in deck
    assert " 12.3456n " in deck[deck.index("Vmarks"):]


def test_strike_times_outside_the_window_are_refused():
    plan = strike6t.bench([Case("db", 1, 0, HOLD)])
    earliest, latest = strike6t.strike_window(plan)
    assert earliest == plan["cycles"][0].end and latest == plan["measured"].wl_fall
    for t0 in (earliest, latest):
        plan["columns"][0].t0 = t0
        strike6t.render(plan=plan, sizes_path=SIZES)
    for t0 in (earliest - 0.001, latest + 0.001):
        plan["columns"][0].t0 = t0
        with pytest.raises(benches.BenchError, match=r"column c0 \(dbp_s0_hold\) is struck at .* outside"):
            strike6t.render(plan=plan, sizes_path=SIZES)
    for t0 in (math.nan, "10", None):
        plan["columns"][0].t0 = t0
        with pytest.raises(benches.BenchError, match="has no strike time"):
            strike6t.render(plan=plan, sizes_path=SIZES)


# the deck

def test_each_column_is_a_reduced_16_cell_column_written_across_its_data():
    plan = strike6t.bench()
    deck = strike6t.render(plan=plan, sizes_path=SIZES)
    columns = plan["columns"] + plan["unstruck"]
    assert sum(line.endswith(" sram6t") for line in deck.splitlines() if line.startswith("X")) == len(columns) == 34
    for column in columns:
        name = column.name
        # the other rows hold the opposite data
        d, db = ("vdd", "0") if column.state == 0 else ("0", "vdd")
        assert f"\nX{name}_0 bl_{name} blb_{name} wl0 vdd 0 sram6t\n" in deck
        assert f"\nX{name}_1 bl_{name} blb_{name} wl1 {d} {db} 0 strike6t_access rows=1\n" in deck
        assert f"\nX{name}_rest bl_{name} blb_{name} 0 {d} {db} 0 strike6t_access rows=14\n" in deck
        start = ("{vdd}", "0") if column.state == 0 else ("0", "{vdd}")
        assert f"\n.ic v(x{name}_0.d)={start[0]} v(x{name}_0.db)={start[1]}\n" in deck
    assert re.findall(r"strike_buffer scale=(\d+)", deck) == ["34", "34"]
    assert deck.count("\ntran ") == 1 and "\ntran 5p 19.25n 0 20p\n" in deck
    assert deck.startswith("strike6t: ") and "\n.include ../signoff/sram6t.spice\n" in deck


def test_the_access_devices_take_their_size_from_the_sizes_file(tmp_path):
    data = json.loads(SIZES.read_text())
    for name in ("M1", "M2"):
        data["devices"][name]["w"] = "0.55u"
    sizes = tmp_path / "wide.json"
    sizes.write_text(json.dumps(data))
    deck = strike6t.render([Case("d", 1, 0, HOLD)], sizes_path=sizes)
    assert deck.count("w={rows*0.55e-6}") == 2
    assert deck.count("as={rows*0.55e-6*0.34e-6}") == 2

    data["devices"]["M2"].update(w="0.6u", fingers=2)
    sizes.write_text(json.dumps(data))
    with pytest.raises(benches.BenchError, match="one finger for M2"):
        strike6t.render([Case("d", 1, 0, HOLD)], sizes_path=sizes)
    with pytest.raises(sizing.SizeError, match="not of 'sram6t'"):
        strike6t.render([Case("d", 1, 0, HOLD)], sizes_path=ROOT / "sizes" / "default.json")


def subcircuit(deck, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", deck, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def test_the_wordline_buffer_is_the_11t_strike_benchs():
    assert subcircuit(strike6t.render(sizes_path=SIZES), "strike_buffer") == \
        subcircuit(benches.render("strike_read_0p2"), "strike_buffer")


def swapped(text):
    """A PWL text with VDD and 0 swapped."""
    words = text.split()
    return " ".join(word if index % 2 == 0 else {"{vdd}": "0", "0": "{vdd}"}[word] for index, word in enumerate(words))


def test_the_blb_drivers_mirror_the_bl_drivers():
    deck = strike6t.render(sizes_path=SIZES)
    waves = dict(re.findall(r"^V(\S+) \S+ 0 PWL\((.*)\)$", deck, re.MULTILINE))
    found = 0
    for name, low, high, high_b, low_b in re.findall(
            r"^Xdriver0_(\S+) bl_\1 (\S+) 0 0 sg13_lv_nmos .*\n"
            r"Xdriver1_\1 bl_\1 (\S+) vdd vdd sg13_lv_pmos .*\n"
            r"Xdriver0b_\1 blb_\1 (\S+) vdd vdd sg13_lv_pmos .*\n"
            r"Xdriver1b_\1 blb_\1 (\S+) 0 0 sg13_lv_nmos ", deck, re.MULTILINE):
        # BL low goes with BLB high, and BL high with BLB low
        assert waves[high_b] == swapped(waves[low])
        assert waves[low_b] == swapped(waves[high])
        found += 1
    assert found == 34
    with pytest.raises(benches.BenchError, match="neither VDD nor 0"):
        strike6t.inverse(benches.Waveform("{vpp}"))


STRIKE = re.compile(r"^Bstrike_(\S+) 0 strike_\1 I=(.*)\nVstrike_\1 strike_\1 (\S+) 0$", re.MULTILINE)


def current(expression, time):
    """The strike source's current as the deck writes it, at the plan's corner parameters."""
    text = expression.replace("{", "(").replace("}", ")")
    names = {"exp": np.exp, "max": np.maximum, "time": time, "q_strike": Q, "tau_rise": 20e-12, "tau_fall": 200e-12}
    return eval(text, {"__builtins__": {}}, names)


def test_the_strike_source_delivers_q_strike_into_its_node_from_t0():
    plan = strike6t.bench()
    deck = strike6t.render(plan=plan, sizes_path=SIZES)
    sources = {name: (expression, node) for name, expression, node in STRIKE.findall(deck)}
    assert set(sources) == {column.name for column in plan["columns"]}
    for column in plan["columns"]:
        expression, node = sources[column.name]
        assert node == f"x{column.name}_0.{column.case.node}"
        t0 = column.t0 * 1e-9
        before = np.linspace(t0 - 1e-9, t0 - 1e-15, 1001)
        after = np.linspace(t0, t0 + strike6t.CHARGE_WINDOW * 1e-9, 300001)
        assert np.all(current(expression, before) == 0)
        charge = np.trapezoid(current(expression, after), after)
        assert charge == pytest.approx(column.case.sign * Q, rel=1e-4)


def test_figures_name_what_the_deck_prints():
    assert strike6t.figures() == benches.FIGURES["strike6t"]
    hold = strike6t.figures(strike6t.bench([Case("d", 1, 0, HOLD)]))
    assert "stim_hold_after_ns" in hold and not any(name.startswith("stim_onset") for name in hold)
    late = strike6t.figures(strike6t.bench([Case("d", 1, 0, 0.2)]))
    assert "stim_onset_0p2_ps" in late and "stim_onset_1p0_ps" not in late and "stim_hold_after_ns" not in late
    deck = strike6t.render(sizes_path=SIZES)
    for name in benches.FIGURES["strike6t"]:
        assert f'echo "{name} = ' in deck


def test_committed_deck_is_the_rendered_one():
    assert (ROOT / "benches" / "strike6t.sp").read_text() == benches.render("strike6t")


# the case lines

LOG = """c0_q = 1e-14
case c0 dp_s0_hold flip 0 charge 0.0344 margin 471.8
case c1 dn_s1_hold flip 1 charge 0.0344 margin -6.6e+02
cases = 2
"""


def test_case_lines_are_parsed():
    lines = strike6t.case_lines(LOG)
    assert list(lines) == ["dp_s0_hold", "dn_s1_hold"]
    assert lines["dn_s1_hold"] == strike6t.CaseLine("c1", "dn_s1_hold", 1, 0.0344, -660.0)
    assert lines["dp_s0_hold"].flip == 0 and lines["dp_s0_hold"].margin == 471.8


@pytest.mark.parametrize("log, message", [
    (LOG.replace("flip 0 ", "flip 0.5 "), "flip is 0.5, not 0 or 1"),
    (LOG.replace("margin 471.8", "margin nan"), "margin is not a number"),
    (LOG.replace("charge 0.0344 margin 471.8", "charge 0.0344"), "garbled case line"),
    (LOG.replace("case c1", "case  c1"), "garbled case line"),
    (LOG.replace("cases = 2", "cases = 3"), "3 cases and printed 2 case lines; missing c2"),
    (LOG.replace("cases = 2\n", ""), "no value for cases"),
    (LOG.replace("c1 dn_s1_hold", "c0 dn_s1_hold"), "printed twice"),
    (LOG.replace("c1 dn_s1_hold", "c1 dp_s0_hold"), "printed twice"),
    (LOG.replace("c1 dn_s1_hold", "c5 dn_s1_hold"), "missing c1; unexpected c5"),
    ("", "no value for cases"),
], ids=["half a flip", "nan margin", "no margin", "two spaces", "a line missing", "no count", "column twice",
        "name twice", "wrong column", "empty log"])
def test_a_garbled_or_missing_case_line_fails(log, message):
    with pytest.raises(ngspice.SimError, match=message):
        strike6t.case_lines(log)


# the deck's own decisions on drawn waveforms of d and db

def run_plain(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "decide.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "decide.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    ngspice.check_log(log, folder)
    return log


def drawn(level, steps=()):
    """PWL text from level, moving to each (time in ns, level) of steps over 50 ps."""
    points = [f"0 {level}"]
    for time, target in steps:
        points.append(f"{time:g}n {level} {time + 0.05:g}n {target}")
        level = target
    return " ".join(points)


def cell(state, d=(), db=None):
    """d and db of a cell holding state; db mirrors d about VDD/2 unless given its own steps."""
    high = VDD if state else 0.0
    d_text = drawn(high, d)
    db_text = drawn(VDD - high, [(time, VDD - level) for time, level in d] if db is None else db)
    return d_text, db_text


def decide(folder, cases, waves=None, scale=None):
    """The control block of the rendered deck run on drawn cells, each struck column's source kept and
    scaled by scale[column] where given. Returns the figures and the case lines."""
    plan = strike6t.bench(cases)
    deck = strike6t.render(plan=plan, sizes_path=SIZES)
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    wordlines, _ = benches.stimuli(plan["columns"] + plan["unstruck"], plan["cycles"])
    lines = ["strike6t decisions on drawn waveforms",
             ".param vdd=1.2 q_strike=20e-15 tau_rise=20e-12 tau_fall=200e-12",
             "Vvdd vdd 0 {vdd}", "Vq_strike q_strike_level 0 {q_strike}"]
    lines += [f"Vwl{row} wl{row} 0 PWL({wave.spice()})" for row, wave in wordlines.items()]
    for line in deck.splitlines():
        if line.startswith(("Vmarks", "Rmarks", "Vstrike")):
            lines.append(line)
        elif line.startswith("Bstrike_"):
            name = line.split()[0].removeprefix("Bstrike_")
            factor = (scale or {}).get(name)
            lines.append(line.replace("I={", f"I={factor:g}*{{") if factor else line)
    for column in plan["columns"] + plan["unstruck"]:
        d, db = (waves or {}).get(column.name) or cell(column.state)
        lines += [f".subckt fake_{column.name} vss", f"Vd d vss PWL({d})"]
        if db is not None:
            lines.append(f"Vdb db vss PWL({db})")
        lines += [f".ends fake_{column.name}", f"X{column.name}_0 0 fake_{column.name}"]
    folder.mkdir(parents=True, exist_ok=True)
    log = run_plain(folder, "\n".join(lines) + "\n" + control + "\n.end\n")
    return ngspice.parse_figures(log, strike6t.figures(plan)), strike6t.case_lines(log)


# times of the drawn bench (ns): the hold strike, the measured read's wordline and the flip check
HOLD_T0 = 9.643
READ_RISE = 14.55
READ_CHECK = 15.75 + 3.0


def test_drawn_times_match_the_plan():
    plan = strike6t.bench([Case("d", 1, 0, HOLD)])
    assert plan["columns"][0].t0 == pytest.approx(HOLD_T0)
    assert plan["measured"].wl_rise == pytest.approx(READ_RISE)
    assert plan["measured"].wl_fall + benches.FLIP_CHECK == pytest.approx(READ_CHECK)


@pytest.mark.parametrize("state, level, flips", [
    (0, 0.599, 0), (0, 0.601, 1), (1, 0.601, 0), (1, 0.599, 1),
], ids=["0 kept", "0 lost", "1 kept", "1 lost"])
def test_flip_at_half_vdd(tmp_path, state, level, flips):
    figures, lines = decide(tmp_path, [Case("d", 1, state, HOLD)], {"c0": cell(state, [(17.0, level)])})
    assert figures["flips"] == figures["flips_hold"] == lines["dp_s%d_hold" % state].flip == flips
    assert figures["flips_read"] == 0
    assert figures["held_cases"] == 1 - flips


def test_a_change_after_the_flip_check_is_not_a_flip(tmp_path):
    figures, _ = decide(tmp_path, [Case("d", 1, 0, HOLD)], {"c0": cell(0, [(READ_CHECK + 0.1, VDD)])})
    assert figures["flips"] == 0


def test_flips_are_counted_as_hold_or_read(tmp_path):
    cases = [Case("d", 1, 0, HOLD), Case("db", -1, 0, 0.5), Case("d", -1, 1, 0.2)]
    waves = {"c0": cell(0, [(11.0, VDD)]), "c1": cell(0, [(14.5, VDD)])}
    figures, lines = decide(tmp_path, cases, waves)
    assert (figures["flips"], figures["flips_hold"], figures["flips_read"], figures["held_cases"]) == (2, 1, 1, 1)
    assert [line.flip for line in lines.values()] == [1, 1, 0]


@pytest.mark.parametrize("first, second", [(0.2, 0.9), (0.3, 1.0)], ids=["hold least", "read least"])
def test_margin_is_the_least_over_the_held_cases_from_the_strike_to_the_check(tmp_path, first, second):
    cases = [Case("d", 1, 0, HOLD), Case("d", -1, 1, 0.2)]
    # the hold cell also comes within 50 mV of VDD/2 before its strike, and the other after the check
    waves = {"c0": cell(0, [(5.0, 0.55), (5.5, 0.0), (11.0, first), (11.5, 0.0)]),
             "c1": cell(1, [(16.0, second), (16.5, VDD), (READ_CHECK + 0.1, 0.65)])}
    figures, lines = decide(tmp_path, cases, waves)
    assert lines["dp_s0_hold"].margin == pytest.approx((0.6 - first) * 1000, abs=0.01)
    assert lines["dn_s1_0p2"].margin == pytest.approx((second - 0.6) * 1000, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(300, abs=0.01)
    assert figures["flips"] == 0 and figures["held_cases"] == 2


def test_a_flipped_case_leaves_the_margin_to_the_held_ones(tmp_path):
    cases = [Case("d", 1, 0, HOLD), Case("d", -1, 1, 0.2)]
    waves = {"c0": cell(0, [(11.0, 0.2), (11.5, 0.0)]), "c1": cell(1, [(16.0, 0.0)])}
    figures, lines = decide(tmp_path, cases, waves)
    assert lines["dn_s1_0p2"].flip == 1 and lines["dn_s1_0p2"].margin == pytest.approx(-600, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(400, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.05, 1.22), (-0.02, 1.25)], ids=["hold least", "read least"])
def test_when_every_case_flips_the_margin_is_the_least_signed_distance_of_d_or_db(tmp_path, first, second):
    cases = [Case("d", 1, 0, HOLD), Case("d", -1, 1, 0.2)]
    waves = {"c0": cell(0, [(11.0, VDD)], db=[(11.0, first)]),
             "c1": cell(1, [(16.0, 0.0)], db=[(16.0, second)])}
    figures, _ = decide(tmp_path, cases, waves)
    assert figures["flips"] == 2 and figures["held_cases"] == 0
    assert figures["margin_mv"] == pytest.approx(-650, abs=0.01)


@pytest.mark.parametrize("scale", [{"c0": 0.98, "c1": 0.95}, {"c0": 0.95, "c1": 0.98}])
def test_charge_error_is_the_greatest(tmp_path, scale):
    cases = [Case("d", 1, 0, HOLD), Case("db", -1, 1, 1.0)]
    figures, lines = decide(tmp_path, cases, scale=scale)
    assert figures["charge_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert lines["dp_s0_hold"].charge == pytest.approx(100 * (1 - scale["c0"]), abs=0.05)


def test_the_charge_error_of_the_sources_as_written_is_small(tmp_path):
    figures, _ = decide(tmp_path, [Case("d", 1, 0, HOLD), Case("db", -1, 1, 0.2)])
    assert figures["charge_error_pct"] < 0.1


@pytest.mark.parametrize("first, second", [(0.25, 0.2), (0.2, 0.25)])
def test_unstruck_columns_are_counted_and_give_their_least_margin(tmp_path, first, second):
    waves = {"u0": cell(0, [(15.0, first), (15.5, 0.0)]), "u1": cell(1, [(15.0, VDD - second), (15.5, VDD)])}
    figures, _ = decide(tmp_path, [Case("d", 1, 0, HOLD)], waves)
    assert figures["unstruck_flips"] == 0
    assert figures["unstruck_margin_mv"] == pytest.approx(350, abs=0.01)
    assert figures["flips"] == 0

    waves["u1"] = cell(1, [(17.0, 0.5)])
    figures, _ = decide(tmp_path / "lost", [Case("d", 1, 0, HOLD)], waves)
    assert figures["unstruck_flips"] == 1
    assert figures["flips"] == 0


def test_a_missing_waveform_fails(tmp_path):
    d, _ = cell(0)
    with pytest.raises(ngspice.SimError):
        decide(tmp_path, [Case("d", 1, 0, HOLD)], {"c0": (d, None)})


# against the kit's models at tt

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strike6t_tt")
    deck = folder / "strike6t.sp"
    deck.write_text(strike6t.render(sizes_path=SIZES))
    return ngspice.run(deck, benches.FIGURES["strike6t"], "tt", netlist=NETLIST, folder=folder / "tt", cell="sram6t")


def test_the_6t_flips_at_tt_and_its_reads_alone_do_not(tt_run):
    figures = tt_run.figures
    lines = strike6t.case_lines(tt_run.log)
    assert set(lines) == {case.name for case in strike6t.all_cases()}
    assert figures["flips"] >= 1
    assert figures["flips"] == sum(line.flip for line in lines.values()) == figures["flips_hold"] + figures["flips_read"]
    assert figures["held_cases"] == 32 - figures["flips"]
    assert figures["charge_error_pct"] < 1
    assert max(line.charge for line in lines.values()) == figures["charge_error_pct"]
    assert figures["unstruck_flips"] == 0 and figures["unstruck_margin_mv"] > 0
    # the wordline buffer's delay is taken from the 11T bench, so the onsets land within 25 ps
    for onset in strike.ONSETS:
        assert figures[f"stim_onset_{strike6t.onset_label(onset)}_ps"] == pytest.approx(onset * 1000, abs=25)
    assert figures["stim_hold_after_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["stim_hold_before_ns"] == pytest.approx(5.0, abs=0.05)


def test_a_small_charge_holds_at_tt(tmp_path):
    # storing 1, d is pulled down against the weaker pull-up, the case that flips first
    case = Case("d", -1, 1, HOLD)
    plan = strike6t.bench([case])
    deck = tmp_path / "small.sp"
    deck.write_text(strike6t.render(plan=plan, sizes_path=SIZES))
    run = ngspice.run(deck, strike6t.figures(plan), "tt", netlist=NETLIST, folder=tmp_path / "tt",
                      params={"q_strike": 1e-15}, cell="sram6t")
    line = strike6t.case_lines(run.log)[case.name]
    assert run.figures["flips"] == line.flip == 0
    assert line.margin > 0
    assert run.figures["charge_error_pct"] < 1
