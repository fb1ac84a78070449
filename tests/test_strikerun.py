"""The strike bench's decks: the merge of their figures, their case lines, the command that
signoff runs, and the merged figures against one deck of all cases at tt."""

import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from virsel import benches, ngspice, strike, strikerun

ROOT = Path(__file__).resolve().parents[1]
READS = ["strike_read_1p0", "strike_read_0p5", "strike_read_0p2"]


def part(**changes):
    """A deck's totals: no flip, every case held."""
    figures = {"flips_low": 0, "flips_high": 0, "restore_pct_low": 5.0, "restore_pct_high": 4.0,
               "restore_pct_late": 0.0, "excursion_v": 0.5, "excursion_ns": 10.0, "charge_error_pct": 0.1,
               "hold_compare_mv": 0.0, "held_cases": 24, "margin_held_mv": 300.0, "margin_lost_mv": 1e9}
    figures.update(changes)
    return figures


def parts(hold=None, read=None, deck="strike_read_0p5"):
    """Totals of the four decks; read changes the named read deck."""
    made = {"strike_hold": part(stim_hold_after_ns=5.0, **(hold or {}))}
    for name in READS:
        label = name.removeprefix("strike_read_")
        made[name] = part(**{f"stim_onset_{label}_ps": float(label.replace("p", ".")) * 1000 + 0.1,
                             "stim_lead_ps": 393.0, "stim_hold_ps": 80.0, **((read or {}) if name == deck else {})})
    return made


# the merge

def test_merge_gives_every_figure_of_the_bench():
    merged = strikerun.merge(parts())
    assert list(merged) == benches.FIGURES["strike"]
    assert merged["flips"] == 0 and merged["margin_mv"] == 300.0
    assert merged["stim_hold_after_ns"] == 5.0 and merged["stim_lead_ps"] == 393.0
    assert merged["stim_onset_1p0_ps"] == 1000.1 and merged["stim_onset_0p2_ps"] == 200.1


@pytest.mark.parametrize("figure", strikerun.GREATEST)
@pytest.mark.parametrize("order", ["hold greater", "read greater"])
def test_merge_takes_the_greater(figure, order):
    big, small = 27.25, 3.5
    hold, read = (big, small) if order == "hold greater" else (small, big)
    assert strikerun.merge(parts({figure: hold}, {figure: read}))[figure] == big


@pytest.mark.parametrize("order", ["hold less", "read less"])
def test_merge_takes_the_least_held_margin(order):
    hold, read = (120.0, 310.0) if order == "hold less" else (310.0, 120.0)
    merged = strikerun.merge(parts({"margin_held_mv": hold}, {"margin_held_mv": read}))
    assert merged["margin_mv"] == 120.0


@pytest.mark.parametrize("figure", strikerun.REFRESH)
@pytest.mark.parametrize("deck", ["strike_read_1p0", "strike_read_0p2"])
def test_refresh_timing_is_the_least_of_the_read_decks(figure, deck):
    assert strikerun.merge(parts(read={figure: 12.5}, deck=deck))[figure] == 12.5


def test_held_cases_in_one_deck_give_the_held_margin():
    # every case of one read deck flipped, so its margin is a lost one; the others still held
    merged = strikerun.merge(parts({"margin_held_mv": 250.0},
                                   {"held_cases": 0, "flips_low": 12, "flips_high": 12, "margin_held_mv": 1e9,
                                    "margin_lost_mv": -400.0}))
    assert merged["margin_mv"] == 250.0
    assert merged["flips"] == 12


@pytest.mark.parametrize("order", ["hold less", "read less"])
def test_every_case_flipped_gives_the_least_lost_margin(order):
    hold, read = (-500.0, -20.0) if order == "hold less" else (-20.0, -500.0)
    flipped = {"held_cases": 0, "margin_held_mv": 1e9, "margin_lost_mv": -30.0}
    made = parts({"held_cases": 0, "margin_held_mv": 1e9, "margin_lost_mv": hold},
                 {"held_cases": 0, "margin_held_mv": 1e9, "margin_lost_mv": read})
    for name in READS:
        made[name].update({key: value for key, value in flipped.items() if name != "strike_read_0p5" or
                           key != "margin_lost_mv"})
    assert strikerun.merge(made)["margin_mv"] == -500.0


@pytest.mark.parametrize("worse", ["low", "high"])
def test_flips_add_up_at_each_end_and_the_worse_end_counts(worse):
    other = "high" if worse == "low" else "low"
    merged = strikerun.merge(parts({f"flips_{worse}": 2, f"flips_{other}": 1}, {f"flips_{worse}": 1}))
    assert merged[f"flips_{worse}"] == 3 and merged[f"flips_{other}"] == 1
    assert merged["flips"] == 3


@pytest.mark.parametrize("worse", ["low", "high"])
def test_restore_reads_the_worse_end(worse):
    other = "high" if worse == "low" else "low"
    merged = strikerun.merge(parts({f"restore_pct_{worse}": 9.9, f"restore_pct_{other}": 9.5},
                                   {f"restore_pct_{worse}": 2.0, f"restore_pct_{other}": 9.7}))
    assert merged["restore_pct"] == 9.9
    assert merged[f"restore_pct_{other}"] == 9.7


def test_a_missing_total_or_deck_fails():
    broken = parts()
    del broken["strike_read_0p2"]["margin_lost_mv"]
    with pytest.raises(ngspice.SimError, match="margin_lost_mv"):
        strikerun.merge(broken)
    broken = parts()
    del broken["strike_hold"]["stim_hold_after_ns"]
    with pytest.raises(ngspice.SimError, match="stim_hold_after_ns"):
        strikerun.merge(broken)
    broken = parts()
    del broken["strike_read_1p0"]["stim_lead_ps"]
    with pytest.raises(ngspice.SimError, match="stim_lead_ps"):
        strikerun.merge(broken)
    broken = parts()
    del broken["strike_read_0p5"]
    with pytest.raises(ngspice.SimError, match="strike_read_0p5"):
        strikerun.merge(broken)


# case lines

def lines_of(name, drop=0, extra=()):
    cases = sorted(strikerun.expected_cases(name))
    text = [f"case c{index} {case} {end} flip 0 restore 1.5 charge 0.09 beyond 0.1 for 2 margin 300"
            for index, (case, end) in enumerate(cases[drop:])]
    return "\n".join(text + list(extra)) + "\n"


def test_case_lines_are_each_case_once():
    assert len(strikerun.case_lines("strike_hold", lines_of("strike_hold"))) == 24
    for name in READS:
        assert len(strikerun.case_lines(name, lines_of(name))) == 24


def test_the_decks_hold_each_main_case_once():
    decided = [pair for name in benches.STRIKE_DECKS for pair in strikerun.expected_cases(name)]
    assert len(decided) == 96
    assert set(decided) == {(case.name, end) for case in strike.main_cases() for end in strike.WINDOW}


@pytest.mark.parametrize("name, text, message", [
    ("strike_hold", lines_of("strike_hold", drop=1), "missing"),
    ("strike_hold", lines_of("strike_hold", extra=["case c99 dp_s0_1p0 low flip 0 restore 1 charge 0 beyond 0 for 0 margin 3"]),
     "not its own"),
    ("strike_read_1p0", lines_of("strike_read_1p0", extra=["case c99 dp_s0_0p5 low flip 0 restore 1 charge 0 beyond 0 "
                                                           "for 0 margin 3"]), "not its own"),
    ("strike_read_0p5", lines_of("strike_read_0p5", extra=[lines_of("strike_read_0p5").splitlines()[0]]), "twice"),
    ("strike_read_0p2", lines_of("strike_read_0p2", extra=["case c1 dp_s0_0p2 low flip 0 restore"]), "garbled"),
], ids=["a case missing", "a case of another deck", "a case of another onset", "a case twice", "a garbled line"])
def test_wrong_case_lines_fail(name, text, message):
    with pytest.raises(ngspice.SimError, match=message):
        strikerun.case_lines(name, text)


def test_an_unknown_deck_fails():
    with pytest.raises(ngspice.SimError, match="no strike deck named strike_read"):
        strikerun.expected_cases("strike_read")


# the deck under signoff's header

DECK = """title
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../signoff/hard11t.spice
.param vdd=1.2 vpp_low=2.4 vnn_low=-1.5
R1 a 0 1k
.end
"""


def test_signoff_deck_takes_the_header_and_cells():
    text = strikerun.signoff_deck(DECK, "/run/header.spice", "/run/cells.spice")
    assert text.splitlines() == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".param vpp_low=2.4 vnn_low=-1.5", "R1 a 0 1k", ".end"]


@pytest.mark.parametrize("line", [".lib cornerMOShv.lib mos_tt", ".include ../signoff/hard11t.spice",
                                  ".param vdd=1.2 vpp_low=2.4 vnn_low=-1.5"])
def test_signoff_deck_without_a_part_fails(line):
    with pytest.raises(ngspice.SimError, match="needs"):
        strikerun.signoff_deck(DECK.replace(line + "\n", ""), "h", "n")


# the command, with a stand-in for ngspice that prints the lines of each deck

FAKE = """#!/bin/sh
# stand-in for ngspice: prints the canned log of the deck that its run folder is named after
cat "$FAKE_DIR/$(basename "$PWD").txt"
exit "${FAKE_EXIT:-0}"
"""


def totals_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


@pytest.fixture
def fake(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    made = parts({"flips_high": 1, "restore_pct_low": 9.25}, {"margin_held_mv": 88.5})
    for name in benches.STRIKE_DECKS:
        (tmp_path / f"{name}.txt").write_text(lines_of(name) + totals_text(made[name]))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run").mkdir()
    environment = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", FAKE_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    return tmp_path, environment


def command(environment):
    return subprocess.run([sys.executable, "-m", "virsel.strikerun", "strike"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_the_merged_figures_and_every_case(fake):
    folder, environment = fake
    result = command(environment)
    assert result.returncode == 0, result.stderr
    figures = ngspice.parse_figures(result.stdout, benches.FIGURES["strike"])
    assert figures["flips"] == 1 and figures["restore_pct"] == 9.25 and figures["margin_mv"] == 88.5
    assert sum(line.startswith("case ") for line in result.stdout.splitlines()) == 96
    # each deck ran in its own folder with signoff's header in place of the kit sections
    deck = (folder / "run" / "strike_hold" / "deck.sp").read_text()
    assert f".include {folder / 'header.spice'}" in deck and ".lib cornerMOSlv.lib" not in deck
    for name in READS:
        assert (folder / "run" / name / "run.log").is_file()


@pytest.mark.parametrize("spoil, message", [
    (lambda folder, environment: environment.update(FAKE_EXIT="1"), "exited with 1"),
    (lambda folder, environment: (folder / "strike_read_0p2.txt").write_text(
        "Error: no such vector v(xc0_0.d)\n" + (folder / "strike_read_0p2.txt").read_text()), "error"),
    (lambda folder, environment: (folder / "strike_hold.txt").write_text(
        (folder / "strike_hold.txt").read_text().replace("held_cases = 24\n", "")), "held_cases"),
    (lambda folder, environment: environment.pop("SIGNOFF_HEADER"), "SIGNOFF_HEADER not set"),
    (lambda folder, environment: (folder / "cells.spice").unlink(), "no file"),
], ids=["ngspice fails", "an error in the log", "a total missing", "no header", "no netlist"])
def test_command_fails_on_a_broken_run(fake, spoil, message):
    folder, environment = fake
    spoil(folder, environment)
    result = command(environment)
    assert result.returncode == 1
    assert message in result.stderr and "flips =" not in result.stdout


@pytest.mark.parametrize("argv", [[], ["stroke"], ["strike", "--corner", "tt"]],
                         ids=["no bench", "unknown bench", "more arguments"])
def test_command_takes_one_bench(argv):
    result = subprocess.run([sys.executable, "-m", "virsel.strikerun"] + argv, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "give one bench, strike or strikex" in result.stderr


# against one deck of all cases, on the schematic at tt

# how far a case line of the four decks may lie from that of one deck: about ten times the largest
# difference of the comparison run in doc/run_times.rst for restore, charge, beyond and for,
# and half of 1% of VDD for the margin; flips must agree
TOLERANCE = {"restore": 0.02, "charge": 0.05, "beyond": 0.01, "for": 0.5, "margin": 6.0}


def fields_of(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("case "):
            words = line.split()
            found[(words[2], words[3])] = dict(zip(words[4::2], map(float, words[5::2])))
    return found


@pytest.mark.xdist_group("strike_tt")
def test_the_decks_agree_with_one_deck_of_all_cases(strike_tt):
    one, split = strike_tt["one"], strike_tt["split"]
    single, lines = fields_of(one.log), fields_of(split.log)
    assert len(single) == 96 and single.keys() == lines.keys()
    differences = []
    for key, line in single.items():
        for name, value in line.items():
            limit = 0 if name == "flip" else TOLERANCE[name]
            if abs(value - lines[key][name]) > limit:
                differences.append(f"{key} {name}: one deck {value}, four decks {lines[key][name]}")
    assert not differences, "\n".join(differences)
    for name in ("flips", "flips_low", "flips_high"):
        assert split.figures[name] == one.figures[name]
    assert split.figures["restore_pct"] == pytest.approx(one.figures["restore_pct"], abs=TOLERANCE["restore"])
    assert split.figures["margin_mv"] == pytest.approx(one.figures["margin_mv"], abs=TOLERANCE["margin"])
    for name in benches.FIGURES["strike"]:
        if name.startswith("stim_onset") or name in ("stim_lead_ps", "stim_hold_ps"):
            # the crossings are interpolated between other solver steps, so they agree within 1 ps
            assert split.figures[name] == pytest.approx(one.figures[name], abs=1.0)


# `virsel strike` from Python

@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("20fC", 20e-15), ("0.02p", 20e-15), ("2e-14", 2e-14),
                                         ("1p", 1e-12), (" 5 f", 5e-15)])
def test_charge_is_read_with_its_prefix(text, value):
    assert strikerun.parse_charge(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["20x", "f20", "", "1.0001p", "0", "--5f"])
def test_charge_out_of_range_or_garbled_is_refused(text):
    with pytest.raises(strike.StrikeError):
        strikerun.parse_charge(text)


def test_corner_groups_and_names_give_each_corner_once_in_order():
    assert strikerun.parse_corners("slow") == ["ss_cold", "ss_hot"]
    assert strikerun.parse_corners("ss_hot,tt,slow") == ["tt", "ss_cold", "ss_hot"]
    assert len(strikerun.parse_corners("all")) == 11
    with pytest.raises(strike.StrikeError, match="nokit"):
        strikerun.parse_corners("tt,nokit")


def test_node_cases_take_the_legal_polarities_in_both_states():
    found = strikerun.node_cases("d")
    assert len(found["main"]) == 16 and {case.sign for case in found["main"]} == {1, -1}
    assert sum(len(cases) for cases in found.values()) == 16 + 2 * 2 * 19
    assert len(strikerun.node_cases("d", -1)["write_row"]) == 6
    with pytest.raises(strike.StrikeError):
        strikerun.node_cases("a1", -1)


def test_campaign_from_python(tmp_path):
    sizes = ROOT / "sizes" / "default.json"
    rows = strikerun.campaign("hard11t", "a2", 20e-15, ["tt"], sets=["write_row"], ends=["low"], workers=2,
                              sizes_path=sizes, out=tmp_path / "runs", decks=["strikex_wr_wl0p2"])
    assert [row["case"] for row in rows] == ["a2n_s0_wr_wl0p2", "a2n_s1_wr_wl0p2"]
    assert all(row["set"] == "write_row" and row["end"] == "low" and row["flip"] == 0 for row in rows)
    # the campaign runs the bench's own deck, so its rows are the bench's case lines
    assert (tmp_path / "runs" / "strikex_wr_wl0p2.sp").read_text() == benches.render("strikex_wr_wl0p2")
    # the charge reaches the deck: half of it pulls a2 less far
    strikerun.campaign("hard11t", "a2", 10e-15, ["tt"], sets=["write_row"], ends=["low"], workers=2,
                       sizes_path=sizes, out=tmp_path / "half", decks=["strikex_wr_wl0p2"])
    deck = (tmp_path / "half" / "tt" / "strikex_wr_wl0p2" / "deck.sp").read_text()
    assert deck.count(".param q_strike=1e-14") == 1
    reach = {}
    for run in ("runs", "half"):
        log = (tmp_path / run / "tt" / "strikex_wr_wl0p2" / "run.log").read_text()
        reach[run] = [fields["beyond"] for (case, end), fields in fields_of(log).items()
                      if case.startswith("a2n_") and end == "low"]
    assert len(reach["half"]) == 2 and all(half < full for half, full in zip(reach["half"], reach["runs"]))


def test_campaign_refuses_decks_without_the_node(tmp_path):
    with pytest.raises(strike.StrikeError, match="no strike or strikex deck strike_read"):
        strikerun.campaign("hard11t", "a2", decks=["strike_read"], out=tmp_path / "runs")
    with pytest.raises(strike.StrikeError, match="hold no case of node a1"):
        strikerun.campaign("hard11t", "a1", sets=["main"], decks=["strikex_wr_wl0p2"], out=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# the extracted netlist of a sign-off run

def netlist_file(folder, text):
    path = folder / "cell.spice"
    path.write_text(text)
    return path


def test_extracted_netlist_of_the_cell_is_taken(tmp_path):
    schematic = (ROOT / "signoff" / "hard11t.spice").read_text()
    path = netlist_file(tmp_path, "* hard11t, extracted by Magic\n" + schematic)
    assert strikerun.extracted_netlist("hard11t", path) == path


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (".subckt sram6t BL WL WLB VDD VSS\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n",
     "holds no subcircuit hard11t (it holds sram6t)"),
    (".subckt hard11t BL WL WLB RF RFB VDD VSS WCT\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n",
     "has the ports BL WL WLB RF RFB VDD VSS WCT"),
    (".subckt hard11t BL WL WLB RF RFB WCT VDD VSS\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n",
     "has no .ends"),
    (".subckt hard11t BL WL WLB RF RFB WCT VDD VSS\nC0 a b 1f\n.ends\n", "holds no device of the kit"),
    (".subckt hard11t BL WL WLB RF RFB WCT VDD VSS\nC0 a b 1f\n.ends\n.subckt other a\nX0 a a a a sg13_lv_nmos\n.ends\n",
     "holds no device of the kit"),
    ("\x00\x01 gds \xff", "holds no .subckt"),
], ids=["missing", "another cell", "other ports", "cut off", "no devices", "devices in another cell", "garbled"])
def test_extracted_netlist_that_is_not_the_cell_is_refused(tmp_path, text, message):
    path = tmp_path / "cell.spice" if text is None else netlist_file(tmp_path, text)
    with pytest.raises(strike.StrikeError, match=re.escape(message)):
        strikerun.extracted_netlist("hard11t", path)


def test_extracted_netlist_defaults_to_the_sign_off_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(strike.StrikeError, match="no extracted netlist build/signoff/hard11t/netlists/hard11t.spice"):
        strikerun.extracted_netlist("hard11t")


def test_unreadable_netlist_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00 not text")
    with pytest.raises(strike.StrikeError, match="can't be read as a netlist"):
        strikerun.extracted_netlist("hard11t", path)
