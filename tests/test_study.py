"""The strike study: the critical charge search, the parsing of the scans and the hold flips, the
command's refusals, and one 6T probe at tt."""

from pathlib import Path

import pytest

from virsel import benches, ngspice, strike, study

ROOT = Path(__file__).resolve().parents[1]


def threshold(value, calls=None):
    """A fake run that flips from value up."""
    def flips(charge):
        if calls is not None:
            calls.append(charge)
        return charge >= value
    return flips


# the search

@pytest.mark.parametrize("value", [1.001, 12.3, 57.0, 199.9])
def test_search_brackets_a_known_threshold(value):
    found = study.critical_charge(threshold(value), 1.0, 200.0, 0.25, 0.02)
    assert found.outcome == "found"
    assert found.held < value <= found.flipped
    assert found.flipped - found.held < max(0.25, 0.02 * found.charge)
    assert found.charge == pytest.approx((found.held + found.flipped) / 2)
    assert abs(found.charge - value) < max(0.25, 0.02 * value)


def test_search_tells_a_charge_just_below_from_one_just_above():
    below = study.critical_charge(threshold(20.0 + 1e-6), 1.0, 40.0, 0.01)
    above = study.critical_charge(threshold(20.0 - 1e-6), 1.0, 40.0, 0.01)
    assert below.held < 20.0 + 1e-6 <= below.flipped
    assert above.held < 20.0 - 1e-6 <= above.flipped
    assert below.flipped - below.held < 0.01 and above.flipped - above.held < 0.01


def test_search_that_never_flips_says_so_and_gives_no_number():
    calls = []
    found = study.critical_charge(threshold(200.0 + 1e-9, calls), 1.0, 200.0, 0.25)
    assert found.outcome == "held" and found.charge is None and found.held is None and found.flipped is None
    assert calls == [200.0] and found.runs == 1
    assert found.describe() == "no flip up to 200 fC"


def test_search_that_flips_at_the_low_end_says_so_and_gives_no_number():
    calls = []
    found = study.critical_charge(threshold(1.0, calls), 1.0, 200.0, 0.25)
    assert found.outcome == "flipped" and found.charge is None
    assert calls == [200.0, 1.0] and found.runs == 2
    assert found.describe() == "flips at 1 fC"


def test_search_just_above_the_low_end_bisects():
    found = study.critical_charge(threshold(1.0 + 1e-9), 1.0, 200.0, 0.25)
    assert found.outcome == "found" and found.held == 1.0


@pytest.mark.parametrize("result", [1, 0, 1.0, None, "True", [True]])
def test_search_fails_on_a_result_that_is_not_a_bool(result):
    with pytest.raises(study.StudyError, match="neither a flip nor a hold"):
        study.critical_charge(lambda charge: result, 1.0, 200.0, 0.25)


def test_search_fails_with_the_run_s_reason():
    def broken(charge):
        if charge < 200.0:
            raise ngspice.SimError("ngspice exited with 1")
        return True

    with pytest.raises(study.StudyError, match="ngspice exited with 1"):
        study.critical_charge(broken, 1.0, 200.0, 0.25)


@pytest.mark.parametrize("low, high, resolution, share", [(0.0, 200.0, 0.25, 0.0), (5.0, 5.0, 0.25, 0.0),
                                                          (10.0, 2.0, 0.25, 0.0), (1.0, 200.0, 0.0, 0.0),
                                                          (1.0, 200.0, 0.25, -0.1), (1.0, float("inf"), 0.25, 0.0)])
def test_search_refuses_a_bad_range(low, high, resolution, share):
    with pytest.raises(study.StudyError):
        study.critical_charge(threshold(10.0), low, high, resolution, share)


def search_row(case, charge):
    found = study.Search("found", 1.0, 200.0, 10, charge, charge - 0.1, charge + 0.1)
    return {"case": case, "end": "low", "search": found}


@pytest.mark.parametrize("order", [(13.2, 44.9), (44.9, 13.2)])
def test_least_critical_charge_over_unequal_cases(order):
    rows = [search_row("dn_s1_hold", order[0]), search_row("dp_s0_hold", order[1]),
            {"case": "a1p_s0_hold", "end": "low", "search": study.Search("held", 1.0, 200.0, 1)}]
    least = [line for line in study.qcrit_table(rows) if line.startswith("least")]
    assert least == [f"least critical charge: 13.20 fC ({rows[order.index(13.2)]['case']}, low end)"]


# case lines of the 11T and the 6T

def case_log(keys, flip=0, skip=(), extra=()):
    lines = [f"case c{index} {name} {end} flip {flip} restore 1.5 charge 0.09 beyond 0.1 for 2 margin 300"
             for index, (name, end) in enumerate(keys) if (name, end) not in skip]
    return "\n".join(lines + list(extra)) + "\n"


KEYS = [("a1p_s0_1", "low"), ("a1p_s0_1", "high")]


def test_case_values_reads_every_case():
    found = study.case_values(case_log(KEYS), KEYS, "deck")
    assert found[("a1p_s0_1", "high")]["column"] == "c1" and found[("a1p_s0_1", "high")]["margin"] == 300.0


@pytest.mark.parametrize("log, message", [
    (case_log(KEYS, skip=[KEYS[1]]), "missing: a1p_s0_1 high"),
    (case_log(KEYS, extra=["case c9 a1p_s0_1 low flip 0 restore 1.5 charge 0.09 beyond 0.1 for 2 margin"]),
     "garbled"),
    (case_log(KEYS, extra=["case c9 a1p_s0_1 low flip 0 restore nan charge 0.09 beyond 0.1 for 2 margin 3"]),
     "garbled"),
    (case_log(KEYS, extra=["case c9 a1p_s0_1 low flip 0 restore 1.5 charge 0.09 beyond 0.1 for 2 margin 3"]),
     "printed twice"),
    (case_log(KEYS, flip=0.5), "not 0 or 1"),
    ("", "missing"),
])
def test_case_values_fails_on_a_missing_or_garbled_line(log, message):
    with pytest.raises(study.StudyError, match=message):
        study.case_values(log, KEYS, "deck")


@pytest.mark.parametrize("log, message", [
    ("cases = 1\n", "missing: dn_s1_hold"),
    ("case c0 dn_s1_hold flip 1 charge 0.03\n", "garbled"),
    ("case c0 dn_s1_hold flip 2 charge 0.03 margin 5\n", "not 0 or 1"),
    ("case c0 dn_s1_hold flip 1 charge 0.03 margin 5\ncase c1 dn_s1_hold flip 1 charge 0.03 margin 5\n", "twice"),
])
def test_6t_case_values_fail_on_a_missing_or_garbled_line(log, message):
    with pytest.raises(study.StudyError, match=message):
        study.case_values_6t(log, {"dn_s1_hold"}, "deck")


# the window scans

def onset(lead, cases):
    return {"lead": lead, "measured_ps": lead * 1000, "cases": {
        (name, end): {"column": "c0", "flip": flip, "restore": restore, "charge": 0.03, "beyond": 0.0, "for": 0.0,
                      "margin": margin} for name, end, flip, restore, margin in cases}}


@pytest.mark.parametrize("order", [0, 1])
def test_onset_summary_takes_the_worst_restore_and_least_held_margin(order):
    cases = [("a", "low", 0.0, 6.7, 22.9), ("b", "low", 0.0, 4.1, 365.0)]
    if order:
        cases.reverse()
    summary = study.onset_summary(onset(1.0, cases + [("c", "high", 1.0, 2.0, -800.0)]))
    assert summary == {"flips": 1, "restore_pct": 6.7, "margin_mv": 22.9}


def test_an_onset_where_every_case_flipped_has_no_held_margin():
    summary = study.onset_summary(onset(0.2, [("a", "low", 1.0, 2.0, -800.0)]))
    assert summary["margin_mv"] is None and summary["flips"] == 1


def test_the_window_is_the_onsets_that_flip_and_may_be_empty():
    held = onset(1.0, [("a", "low", 0.0, 1.0, 300.0)])
    flipped = onset(0.5, [("a", "low", 1.0, 1.0, -300.0)])
    assert study.flip_window([held, flipped, held]) == [0.5]
    assert study.window_text(study.flip_window([held, held])).startswith("none")
    lines = study.scan_table("access", [held, flipped], "q_strike 20 fC")
    assert lines[1] == "window (onsets at which a case flipped): 0.5 ns before the event"


def test_scan_leads_run_from_the_first_to_the_last_onset():
    access = study.scan_leads(*study.ACCESS_SCAN_PS)
    periodic = study.scan_leads(*study.PERIODIC_SCAN_PS)
    assert (len(access), access[0], access[-1]) == (51, 1.5, -1.0)
    assert (len(periodic), periodic[0], periodic[-1]) == (61, 1.5, -1.5)
    assert 0.05 in access and 0.0 in access
    with pytest.raises(study.StudyError):
        study.scan_leads(1500, -1010)


def test_scan_decks_move_every_strike_to_the_onset():
    text, wanted = study.access_deck(-0.35)
    t0 = round(benches.sequence(["write", "read", "read"])[2].wl_rise + benches.WL_DELAY + 0.35, 4)
    assert len(wanted) == 24 and text.count(f"max(time-{kit_ns(t0)}e-9,0)") == 48
    assert text.startswith("strike study: reduced columns struck 0.35 ns after")
    text, wanted = study.periodic_deck(1.25)
    t0 = round(benches.sequence(["write", "read", "periodic", "read"])[2].periodic_rise - 1.25, 4)
    assert len(wanted) == 24 and text.count(f"max(time-{kit_ns(t0)}e-9,0)") == 48


def kit_ns(value):
    from virsel import kit
    return kit.spice_ns(value)


def test_a_scan_fails_on_a_missing_case_line(monkeypatch, tmp_path):
    def fake(deck, names, corner, netlist, folder, params=None, cell="hard11t"):
        _, wanted = study.access_deck(1.0)
        return ngspice.Run(corner, {"flips": 0.0, "stim_onset_1p0_ps": 1000.0}, folder,
                           case_log(wanted, skip=[wanted[5]]))

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(study.StudyError, match="missing: dbn_s0_1 low"):
        study.scan("access", "tt", ROOT / "signoff" / "hard11t.spice", tmp_path, 1, leads=[1.0])


# hold strike to flip with no refresh

def crossing_log(keys, flips=None, skip=(), extra=()):
    flips = flips or {}
    lines = []
    for index, key in enumerate(keys):
        if key in skip:
            continue
        flip = flips.get(key, "none")
        lines.append(f"holdflip c{index} {key[0]} {key[1]} first {flip} flip {flip} far 0.12 end 0.01")
    return "\n".join(lines + list(extra)) + "\n"


HOLD_KEYS = [("a1p_s1_hold", "low"), ("dbp_s1_hold", "low"), ("a1p_s1_hold", "high")]


def test_no_crossing_is_no_flip_within_the_window_and_never_a_number():
    found = study.crossing_lines(crossing_log(HOLD_KEYS), HOLD_KEYS, "deck")
    crossing = found[HOLD_KEYS[0]]
    assert crossing.flip_ns is None and crossing.first_ns is None
    assert crossing.describe(50000) == "no flip within 50000 ns"
    assert study.shortest_flip(list(found.values()), 50000).startswith("beyond 50000 ns")


@pytest.mark.parametrize("order", [("812.5", "3400"), ("3400", "812.5")])
def test_shortest_flip_over_unequal_times(order):
    flips = {HOLD_KEYS[0]: order[0], HOLD_KEYS[1]: order[1]}
    found = study.crossing_lines(crossing_log(HOLD_KEYS, flips), HOLD_KEYS, "deck")
    assert study.shortest_flip(list(found.values()), 50000) == "812.5 ns"


@pytest.mark.parametrize("log, message", [
    (crossing_log(HOLD_KEYS, skip=[HOLD_KEYS[2]]), "missing: a1p_s1_hold high"),
    (crossing_log(HOLD_KEYS, extra=["holdflip c0 a1p_s1_hold low first none far 0.1 end 0.01"]), "garbled"),
    (crossing_log(HOLD_KEYS, extra=["holdflip c0 a1p_s1_hold low first none flip far 0.1 end 0.01"]), "garbled"),
    (crossing_log(HOLD_KEYS, extra=["holdflip c0 a1p_s1_hold low first 0 flip 0 far 0.1 end 0.01"]), "twice"),
    ("", "missing"),
])
def test_a_missing_or_garbled_crossing_fails(log, message):
    with pytest.raises(study.StudyError, match=message):
        study.crossing_lines(log, HOLD_KEYS, "deck")


def test_holdflip_deck_has_no_refresh_in_the_window():
    text, wanted = study.holdflip_deck(window_ns=3000, step_ns=10)
    assert len(wanted) == 24 and text.count('echo "holdflip c') == 24
    plan = benches.strike_bench([case for case in strike.main_cases() if case.onset == strike.HOLD])
    read = plan["hold_t0"] + 3000
    assert f"tran 5p {kit_ns(read + benches.WL_RISE + benches.READ_WIDTH + benches.FLIP_CHECK + benches.TAIL)}n 0 10000p" \
        in text
    assert f"to={kit_ns(read)}n" in text and "cross=last" in text
    # the hold strikes still start from the bench's hold onset
    assert text.count(f"max(time-{kit_ns(plan['hold_t0'])}e-9,0)") == 48


def test_holdflip_reads_its_lines_and_fails_without_them(monkeypatch, tmp_path):
    _, wanted = study.holdflip_deck(window_ns=3000, step_ns=10)
    logs = [case_log(wanted) + crossing_log(wanted, {wanted[3]: "2500"}), case_log(wanted)]

    def fake(deck, names, corner, netlist, folder, params=None, cell="hard11t"):
        return ngspice.Run(corner, {"charge_error_pct": 0.09, "hold_compare_mv": 2.0}, folder, logs.pop(0))

    monkeypatch.setattr(ngspice, "run", fake)
    result = study.holdflip("tt", ROOT / "signoff" / "hard11t.spice", tmp_path, 3000, 10)
    text = "\n".join(study.holdflip_table(result))
    assert "shortest time to a flip: 2500.0 ns" in text and "no flip within 3000 ns" in text
    with pytest.raises(study.StudyError, match="crossing lines differ"):
        study.holdflip("tt", ROOT / "signoff" / "hard11t.spice", tmp_path, 3000, 10)


# batched against one run per case

def values(flip, restore):
    return {"flip": flip, "restore": restore}


@pytest.mark.parametrize("restore, differs", [(5.0 + 0.99, False), (5.0 + 1.01, True), (5.0 - 1.01, True)])
def test_runs_per_case_agree_within_one_point_of_vdd(restore, differs):
    batched = {("a", "low"): values(0.0, 5.0)}
    assert bool(study.compare_runs(batched, {("a", "low"): values(0.0, restore)})) == differs


def test_runs_per_case_report_a_different_flip_and_a_missing_case():
    batched = {("a", "low"): values(0.0, 5.0), ("b", "low"): values(1.0, 5.0)}
    found = study.compare_runs(batched, {("a", "low"): values(1.0, 5.0), ("b", "low"): values(1.0, 5.0)})
    assert found == ["a low: flip 0 batched, 1 alone"]
    with pytest.raises(study.StudyError, match="missing: b low"):
        study.compare_runs(batched, {("a", "low"): values(0.0, 5.0)})


# the command

@pytest.mark.parametrize("argv, message", [
    (["qcrit", "--corner", "tt_warm"], "unknown corner 'tt_warm'"),
    (["qcrit", "--cell", "dice12t"], "no cell 'dice12t'"),
    (["window", "--netlist", "no/such.spice"], "no netlist no/such.spice"),
    (["window", "--cell", "sram6t", "--netlist", str(ROOT / "signoff" / "sram6t.spice")], "11T only"),
    (["qcrit", "--cell", "sram6t", "--netlist", str(ROOT / "signoff" / "hard11t.spice")], "no subcircuit sram6t"),
    (["qcrit", "--low", "20", "--high", "10"], "0 < low < high"),
    (["margins", "--charges", "10,x"], "not comma-separated numbers"),
    (["holdflip", "--charge", "-5"], "--charge must lie above 0"),
])
def test_command_refuses_bad_input_and_writes_nothing(capsys, tmp_path, argv, message):
    out = tmp_path / "table.txt"
    netlist = [] if "--netlist" in argv else ["--netlist", str(ROOT / "signoff" / "hard11t.spice")]
    assert study.main(argv + netlist + ["--out", str(out), "--folder", str(tmp_path / "runs")]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "runs").exists()


# one short simulation: a 6T hold case at tt, below and above its critical charge

def test_6t_probe_holds_at_5_fc_and_flips_at_30_fc(tmp_path):
    from virsel import strike6t

    flips = study.hold_probe_6t(strike6t.Case("d", -1, 1, strike.HOLD), "tt", ROOT / "signoff" / "sram6t.spice",
                                tmp_path)
    assert flips(5.0) is False
    assert flips(30.0) is True
