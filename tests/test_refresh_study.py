"""The refresh study: its picks, its log checks, the thin-oxide sizes and levels, and the command with
ngspice stood in for."""

import json
from pathlib import Path

import pytest

from virsel import benches, ngspice, refresh_study, sizes, strike
from virsel.study import StudyError

ROOT = Path(__file__).resolve().parents[1]
ATTEMPT = {attempt.number: attempt for attempt in refresh_study.ATTEMPTS}


def row(restore, corner="tt", case="a1p_s1_1", end="low", restored=True, flip=0, margin=100.0):
    return {"corner": corner, "case": case, "end": end, "restored": restored, "flip": flip, "restore": restore,
            "margin": margin, "deck": "strike_read_1p0"}


def log_of(name, ends=("low",), restore=2.0, flips=(), totals=None, drop=0, extra=()):
    """A deck's log: its case lines and the totals that it prints, consistent unless totals says otherwise."""
    cases = benches.deck_cases(name)
    pairs = [(case, end) for end in ends for case in cases][drop:]
    lines = [f"case c{index} {case.name} {end} flip {int(case.name in flips)} restore {restore + index * 0.01:g} "
             f"charge 0.09 beyond 0.1 for 2 margin 300" for index, (case, end) in enumerate(pairs)]
    figures = {}
    for end in ends:
        own = [(index, case) for index, (case, at) in enumerate(pairs) if at == end]
        figures[f"flips_{end}"] = sum(case.name in flips for _, case in own)
        figures[f"restore_pct_{end}"] = max((restore + index * 0.01 for index, case in own if case.restored),
                                            default=0.0)
    figures.update(totals or {})
    lines += [f"{figure} = {value:g}" if isinstance(value, (int, float)) else f"{figure} = {value}"
              for figure, value in figures.items() if value is not None]
    return "\n".join(lines + list(extra)) + "\n"


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_restored_case_in_either_order(order):
    rows = [row(9.99, corner="ss_hot", case="a1p_s1_1"), row(10.01, corner="ff_hot", case="a2n_s0_hold"),
            row(80.0, corner="tt", case="a1p_s1_0p2", restored=False)][::order]
    found = refresh_study.summary(rows)
    assert (found["worst"]["restore"], found["worst"]["corner"], found["worst"]["case"]) == (10.01, "ff_hot",
                                                                                            "a2n_s0_hold")
    assert found["late"]["restore"] == 80.0


@pytest.mark.parametrize("order", [1, -1])
def test_flips_count_the_worse_end_at_each_corner(order):
    rows = [row(1.0, corner="ss_hot", end="low", flip=1, case="a2n_s0_0p2"),
            row(1.0, corner="ss_hot", end="high", flip=1, case="a2n_s0_0p2"),
            row(1.0, corner="ss_hot", end="high", flip=1, case="dn_s0_0p2"),
            row(1.0, corner="tt", end="low", flip=0)][::order]
    found = refresh_study.summary(rows)
    assert found["flips"] == 2 and found["flip_corners"] == ["ss_hot"]
    assert sorted(found["places"]["a2n_s0_0p2"]) == ["ss_hot high", "ss_hot low"]


def test_summary_without_a_restored_case_fails():
    with pytest.raises(StudyError, match="no restored case"):
        refresh_study.summary([row(5.0, restored=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_least_vnn_is_the_shallowest_of_the_passing_run(order):
    points = [(-1.1, 14.0), (-1.2, 10.001), (-1.3, 10.0), (-1.4, 9.0), (-1.5, 8.0)][::order]
    assert refresh_study.least_level(points, 10.0, deeper=True) == (-1.3, [])


@pytest.mark.parametrize("order", [1, -1])
def test_least_vpp_is_the_lowest_of_the_passing_run(order):
    points = [(1.8, 30.0), (2.0, 9.5), (2.2, 10.5), (2.4, 9.9), (2.6, 9.8)][::order]
    assert refresh_study.least_level(points, 10.0, deeper=False) == (2.4, [2.0])


def test_a_sweep_whose_strongest_level_fails_finds_none():
    assert refresh_study.least_level([(-1.7, 10.01), (-1.1, 5.0)], 10.0, deeper=True) == (None, [-1.1])


@pytest.mark.parametrize("points, message", [([], "at least one"), ([(2.4, 5.0), (2.4, 6.0)], "twice")])
def test_a_bad_sweep_fails(points, message):
    with pytest.raises(StudyError, match=message):
        refresh_study.least_level(points, 10.0, deeper=False)


def test_the_restore_limit_is_row_2():
    assert refresh_study.row_limit("restore_error") == 10.0
    with pytest.raises(StudyError, match="no row"):
        refresh_study.row_limit("no_such_row")


# logs

def test_a_deck_log_gives_one_row_for_each_case_and_end():
    rows = refresh_study.deck_rows("strike_hold", log_of("strike_hold", ("low", "high"), flips={"a2n_s0_hold"}),
                                   ["low", "high"], "here")
    assert len(rows) == 24 and sum(item["flip"] for item in rows) == 2
    assert all(item["restored"] for item in rows)
    late = refresh_study.deck_rows("strike_read_0p2", log_of("strike_read_0p2"), ["low"], "here")
    assert not any(item["restored"] for item in late)


@pytest.mark.parametrize("log, message", [
    (log_of("strike_read_1p0", drop=1), "missing"),
    (log_of("strike_read_1p0", extra=["case c3 dp_s0_1 low flip 0 restore"]), "garbled"),
    (log_of("strike_read_1p0", totals={"restore_pct_low": None}), "no value for restore_pct_low"),
    (log_of("strike_read_1p0", totals={"flips_low": "nan%"}), "not a number"),
    (log_of("strike_read_1p0", totals={"flips_low": 1}), "flips_low"),
    (log_of("strike_read_1p0", totals={"restore_pct_low": 3.0}), "restore_pct_low"),
], ids=["a case missing", "a garbled case line", "a figure missing", "a garbled figure", "flips disagree",
        "restore disagrees"])
def test_a_bad_deck_log_fails(log, message):
    with pytest.raises(StudyError, match=message):
        refresh_study.deck_rows("strike_read_1p0", log, ["low"], "here")


# sizes, netlists and levels

def test_the_thin_sizes_change_only_the_oxide_of_m5_and_m8(tmp_path):
    landed = (ROOT / "sizes" / "default.json").read_bytes()
    path = refresh_study.write_sizes(tmp_path, ATTEMPT[1])
    assert refresh_study.write_sizes(tmp_path, ATTEMPT[2]) == path.parent / "sizes_thin.json"
    thin, default = json.loads(path.read_text()), json.loads(landed)
    assert thin["devices"].pop("M5") == dict(default["devices"].pop("M5"), type="sg13_lv_pmos")
    assert thin["devices"].pop("M8") == dict(default["devices"].pop("M8"), type="sg13_lv_nmos")
    assert thin == default
    assert (ROOT / "sizes" / "default.json").read_bytes() == landed
    assert refresh_study.write_sizes(tmp_path, ATTEMPT[3]) == refresh_study.SIZES


def test_the_thin_attempts_render_thin_refresh_devices_and_leave_the_oxide_rule(tmp_path):
    prepared = refresh_study.prepare(ATTEMPT[2], tmp_path)
    text = prepared["netlist"].read_text()
    assert "generated by virsel.netlist from" in text and str(prepared["sizes"]) in text
    assert refresh_study.refresh_devices(text) == {"M5": "sg13_lv_pmos", "M8": "sg13_lv_nmos"}
    hold = prepared["decks"]["strike_hold"].read_text()
    assert ".param vdd=1.2 vpp_low=1.5 vnn_low=-0.3\n" in hold
    assert "sg13_hv" not in hold
    with pytest.raises(sizes.SizeError, match="thick-oxide"):
        sizes.load(prepared["sizes"])


def test_attempt_3_runs_the_strike_bench_s_own_decks():
    for name in benches.STRIKE_DECKS:
        text = benches.render_strike_deck(name, str(refresh_study.SIZES))
        assert refresh_study.with_levels(text, strike.WINDOW) == text
    with pytest.raises(StudyError, match="high end"):
        refresh_study.with_levels(text, {"low": strike.WINDOW["low"]})


def test_the_levels_of_attempt_2_keep_thin_oxide_within_its_limit():
    levels = ATTEMPT[2].window["low"]
    assert (levels["vpp"], levels["vnn"]) == (1.5, -0.3)
    assert refresh_study.refresh_pairs(levels) == {"M8": 1.5, "M5": 1.5}
    refresh_study.check_thin_levels(ATTEMPT[2].window)
    refresh_study.check_thin_levels(ATTEMPT[1].window)


@pytest.mark.parametrize("levels, device", [({"vpp": 1.51, "vnn": -0.3}, "M8"), ({"vpp": 1.5, "vnn": -0.31}, "M5")])
def test_levels_just_past_the_thin_oxide_limit_fail(levels, device):
    with pytest.raises(StudyError, match=f"thin-oxide {device}"):
        refresh_study.check_thin_levels({"low": levels})


# the command, with ngspice stood in for

@pytest.fixture
def fake_ngspice(monkeypatch):
    runs = []

    def run(deck, names, corner, netlist, folder, params=None, cell="hard11t"):
        text = Path(deck).read_text()
        ends = [end for end in strike.WINDOW if f"{{vpp_{end}}}" in text]
        runs.append((Path(deck).stem, corner))
        return ngspice.Run(corner, {}, Path(folder), log_of(Path(deck).stem, ends))

    monkeypatch.setattr(refresh_study.ngspice, "run", run)
    return runs


def test_attempts_write_every_table_under_the_command_line(fake_ngspice, tmp_path):
    argv = ["attempts", "--corners", "tt,ss_hot", "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "run")]
    assert refresh_study.main(argv) == 0
    assert len(fake_ngspice) == 3 * 2 * 4
    names = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert names == ["refresh_attempt1.txt", "refresh_attempt2.txt", "refresh_attempt3.txt", "refresh_attempts.txt"]
    for name in names:
        first = (tmp_path / "out" / name).read_text().splitlines()[0]
        assert first == f"Generated by `python -m virsel.refresh_study {' '.join(argv)}`."
    assert "our reading" in (tmp_path / "out" / "refresh_attempts.txt").read_text()


def test_levels_write_the_sweep(fake_ngspice, tmp_path):
    argv = ["levels", "--corner", "ss_hot", "--out", str(tmp_path), "--folder", str(tmp_path / "run")]
    assert refresh_study.main(argv) == 0
    text = (tmp_path / "refresh_levels_ss_hot.txt").read_text()
    assert text.startswith(f"Generated by `python -m virsel.refresh_study {' '.join(argv)}`.\n")
    assert "least-deep level that keeps the restore error within 10% is -1.1 V" in text
    assert "least level that also keeps every case from flipping is 1.8 V" in text
    assert len(fake_ngspice) == 12 * 4


@pytest.mark.parametrize("argv, message", [
    (["attempts", "--corners", "tt,nowhere", "--out", "x"], "unknown corner"),
    (["levels", "--corner", "nowhere", "--out", "x"], "unknown corner"),
    (["attempts", "--workers", "0", "--out", "x"], "at least 1"),
])
def test_the_command_refuses_bad_arguments(argv, message, capsys):
    assert refresh_study.main(argv) == 2
    assert message in capsys.readouterr().err


def test_a_failed_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def broken(deck, names, corner, netlist, folder, params=None, cell="hard11t"):
        raise ngspice.SimError("ngspice exited with 1")

    monkeypatch.setattr(refresh_study.ngspice, "run", broken)
    argv = ["attempts", "--corners", "tt", "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "run")]
    assert refresh_study.main(argv) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
