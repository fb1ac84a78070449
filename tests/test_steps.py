"""Decks at a larger tmax than 20 ps against the same decks at 20 ps, at tt on the schematic."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from virsel import benches, ngspice, strike, strikerun

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "default.json"
NETLIST = ROOT / "signoff" / "hard11t.spice"


def at_reference_step(name):
    if name in benches.STRIKE_DECKS:
        return benches.render_strike_deck(name, SIZES, tmax=benches.TMAX)
    return benches.render_strikex(benches.STRIKEX_DECKS[name][0], benches.deck_cases(name), sizes_path=SIZES,
                                  tmax=benches.TMAX)


@pytest.fixture(scope="session")
def step_logs(strike_tt, tmp_path_factory):
    """Each deck at its own tmax and at 20 ps. The strike bench's read decks at their own tmax come
    from the run that the strike tests share."""
    folder = tmp_path_factory.mktemp("steps")
    jobs = []
    for name in benches.STEPS:
        reference = folder / f"{name}_reference.sp"
        reference.write_text(at_reference_step(name))
        jobs.append((name, "fine", reference))
        if name not in benches.STRIKE_DECKS:
            jobs.append((name, "coarse", ROOT / "benches" / f"{name}.sp"))

    def one(job):
        name, kind, deck = job
        return job, ngspice.run(deck, ["flips"], "tt", NETLIST, folder / kind / name).log

    logs = {name: {} for name in benches.STEPS}
    with ThreadPoolExecutor(max_workers=ngspice.cores()) as pool:
        for (name, kind, _), log in pool.map(one, jobs):
            logs[name][kind] = log
    for name in benches.STEPS:
        if name in benches.STRIKE_DECKS:
            logs[name]["coarse"] = (strike_tt["split"].folder / name / "run.log").read_text()
    return logs


# the fixture runs once, on the worker that takes the strike tests' shared run
@pytest.mark.xdist_group("strike_tt")
@pytest.mark.parametrize("name", list(benches.STEPS))
def test_deck_at_its_tmax_agrees_with_20_ps(step_logs, name):
    found, largest = strikerun.step_differences(name, step_logs[name]["coarse"], step_logs[name]["fine"])
    assert not found, "\n".join(found)
    # the deck's comment gives these differences, so a change that moves them must rewrite it
    step = benches.STEPS[name]
    assert max(largest["margin"], 1000 * largest["beyond"]) <= step.millivolts + 0.05
    assert largest["restore"] <= step.restore + 5e-5
    assert largest["charge"] <= step.charge + 5e-4
    assert 100 * largest["time_share"] <= step.time_pct + 0.005


def test_every_deck_at_a_larger_step_is_compared_and_within_the_plan():
    for name, step in benches.STEPS.items():
        assert name in benches.STRIKE_DECKS or name in benches.STRIKEX_DECKS
        assert benches.TMAX < step.tmax <= 0.05
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        steps = re.findall(r"^tran 5p \S+ 0 (\S+)p$", deck, flags=re.MULTILINE)
        assert steps[-1] == f"{step.tmax * 1000:g}" and f"a tmax of {step.tmax * 1000:g} ps:" in deck
    for name in (set(benches.STRIKE_DECKS) | set(benches.STRIKEX_DECKS)) - set(benches.STEPS) - {"strike_hold"}:
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert re.findall(r"^tran 5p \S+ 0 (\S+)p$", deck, flags=re.MULTILINE)[-1] == "20"
    for name in ("write", "halfselect", "read"):
        assert re.search(r"^tran 5p \S+ 0 20p$", (ROOT / "benches" / f"{name}.sp").read_text(), flags=re.MULTILINE)


# the comparison itself, on logs written here

DECK = "strike_read_0p2"


def log(changes=None, figures=None, drop=None):
    """A log of the deck's case lines and figures, with some fields of one case changed."""
    lines = []
    for index, case in enumerate(benches.deck_cases(DECK)):
        for end in strike.WINDOW:
            fields = {"flip": 0, "restore": 12.0, "charge": 0.03, "beyond": 0.2, "for": 4.0, "margin": 300.0}
            if index == 0 and end == "low":
                fields.update(changes or {})
            if (case.name, end) != drop:
                lines.append(f"case c{index} {case.name} {end} " + " ".join(f"{key} {value}" for key, value in fields.items()))
    values = {name: 0.0 for name in strikerun.TOTALS + strikerun.stimuli(DECK)}
    values.update({"restore_pct_low": 9.0, "restore_pct_high": 8.0, "excursion_v": 0.6, "excursion_ns": 5.0,
                   "margin_held_mv": 300.0, "margin_lost_mv": 1e9, "held_cases": 48.0, "stim_onset_0p2_ps": 200.0,
                   "stim_lead_ps": 393.0, "stim_hold_ps": 50.0})
    values.update(figures or {})
    return "\n".join(lines + [f"{name} = {value}" for name, value in values.items()]) + "\n"


def test_same_logs_agree():
    found, largest = strikerun.step_differences(DECK, log(), log())
    assert found == [] and largest["margin"] == 0


@pytest.mark.parametrize("field, inside, outside", [
    ("restore", 12.049, 12.051), ("margin", 302.99, 303.01), ("beyond", 0.2029, 0.2031), ("charge", 0.229, 0.231),
])
@pytest.mark.parametrize("order", ["coarse higher", "coarse lower"])
def test_case_field_just_past_its_bound_fails(field, inside, outside, order):
    base = {"restore": 12.0, "margin": 300.0, "beyond": 0.2, "charge": 0.03}[field]
    sign = 1 if order == "coarse higher" else -1
    near = base + sign * (inside - base)
    far = base + sign * (outside - base)
    assert strikerun.step_differences(DECK, log({field: near}), log())[0] == []
    assert strikerun.step_differences(DECK, log(), log({field: near}))[0] == []
    found = strikerun.step_differences(DECK, log({field: far}), log())[0]
    assert len(found) == 1 and field in found[0]


def test_a_changed_flip_fails_however_close_the_rest():
    found = strikerun.step_differences(DECK, log({"flip": 1}), log())[0]
    assert any("flip" in line for line in found)


def test_time_beyond_the_rail_of_a_case_is_not_compared():
    assert strikerun.step_differences(DECK, log({"for": 6.0}), log())[0] == []


@pytest.mark.parametrize("figure, inside, outside", [
    ("restore_pct_low", 9.049, 9.051), ("margin_held_mv", 302.99, 303.01), ("excursion_v", 0.6029, 0.6031),
    ("excursion_ns", 5.049, 5.051), ("stim_onset_0p2_ps", 201.99, 202.05), ("stim_hold_ps", 50.99, 51.01),
    ("flips_low", 0.0, 1.0), ("held_cases", 48.0, 47.0),
], ids=["restore", "margin", "excursion level", "excursion time", "onset 1%", "short lead 1 ps", "flips",
        "held cases"])
def test_figure_just_past_its_bound_fails(figure, inside, outside):
    assert strikerun.step_differences(DECK, log(figures={figure: inside}), log())[0] == []
    found = strikerun.step_differences(DECK, log(figures={figure: outside}), log())[0]
    assert len(found) == 1 and figure in found[0]
    # and the other way round
    assert len(strikerun.step_differences(DECK, log(), log(figures={figure: outside}))[0]) == 1


@pytest.mark.parametrize("coarse, message", [
    (log(drop=(benches.deck_cases(DECK)[0].name, "high")), "case lines differ"),
    (log().replace("margin 300.0", "margin lots", 1), "garbled case line"),
    (log().replace("excursion_ns = 5.0\n", ""), "no value for excursion_ns"),
    (log().replace("excursion_ns = 5.0", "excursion_ns = nan?"), "not a number"),
], ids=["missing case", "garbled case", "missing figure", "garbled figure"])
def test_missing_or_garbled_log_fails(coarse, message):
    with pytest.raises(ngspice.SimError, match=message):
        strikerun.step_differences(DECK, coarse, log())
