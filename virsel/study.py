"""The strike study: critical charges, onset windows, margin against charge, hold flips with no
refresh, and the batched strike bench against one run per case."""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, kit, ngspice, strike, strikerun
from .sizes import SizeError

ROOT = Path(__file__).resolve().parents[1]
SIZES = {"hard11t": ROOT / "sizes" / "default.json", "sram6t": ROOT / "sizes" / "sram6t.json"}
NETLISTS = {"hard11t": ROOT / "build" / "signoff" / "hard11t" / "netlists" / "hard11t.spice",
            "sram6t": ROOT / "signoff" / "sram6t.spice"}
COMMANDS = ("qcrit", "window", "margins", "holdflip", "timing")

# critical charge search (fC)
CHARGE_LOW = 1.0
CHARGE_HIGH = 200.0
RESOLUTION = 0.25
SHARE = 0.02

# onset scans, in ps before the event (negative after it)
SCAN_STEP_PS = 50
ACCESS_SCAN_PS = (1500, -1000)
PERIODIC_SCAN_PS = (1500, -1500)
RESTORE_SCAN_PS = (1000, 0)

# margin against charge (fC)
CHARGES = (10.0, 20.0, 30.0, 40.0)

# hold strike with no refresh: the window after the strike and the hold transient's largest step
# (ns); the charge error must stay within CHARGE_LIMIT_PCT of Q to show that the step is safe. At tt
# on the schematic, steps of 10 and 25 ns gave d at the window's end within 0.02 mV of each other,
# and the deck of 24 columns ran in 45 s.
HOLD_WINDOW_NS = 50000.0
HOLD_STEP_NS = 10.0
CHARGE_LIMIT_PCT = 0.2

# batched against one run per case: restore errors must agree within this many points of VDD
RESTORE_MATCH_PCT = 1.0

VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE_6T = re.compile(rf"^case (c\d+) (\S+) flip ({VALUE}) charge ({VALUE}) margin ({VALUE})$")
CROSSING = re.compile(rf"^holdflip (c\d+) (\S+) (\S+) first ({VALUE}|none) flip ({VALUE}|none) far ({VALUE}) "
                      rf"end ({VALUE})$")


class StudyError(Exception):
    """A search, scan or run of the study that can't give its result: the message says why."""


# critical charge

@dataclass(frozen=True)
class Search:
    """A critical charge search over low to high (fC). outcome is "found" with the charge and the
    bracket (held, flipped), "held" when the high end held, or "flipped" when the low end flipped."""
    outcome: str
    low: float
    high: float
    runs: int
    charge: float = None
    held: float = None
    flipped: float = None

    def describe(self):
        if self.outcome == "held":
            return f"no flip up to {self.high:g} fC"
        if self.outcome == "flipped":
            return f"flips at {self.low:g} fC"
        return f"{self.charge:.2f} fC (held {self.held:.2f}, flipped {self.flipped:.2f})"


def critical_charge(flips, low=CHARGE_LOW, high=CHARGE_HIGH, resolution=RESOLUTION, share=0.0):
    """The least charge (fC) at which flips(charge) is True, bisected until the bracket is
    narrower than resolution or share of its midpoint, whichever is larger. The search assumes
    that a larger charge never holds where a smaller one flipped."""
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise StudyError(f"a search needs 0 < low < high, not {low:g} to {high:g} fC")
    if not (resolution > 0 and share >= 0):
        raise StudyError(f"a search needs a resolution above 0 and a share of at least 0, not {resolution:g} "
                         f"and {share:g}")
    runs = 0

    def probe(charge):
        nonlocal runs
        runs += 1
        try:
            result = flips(charge)
        except Exception as error:
            raise StudyError(f"the run at {charge:g} fC failed: {error}") from error
        if not isinstance(result, bool):
            raise StudyError(f"the run at {charge:g} fC gave {result!r}, neither a flip nor a hold")
        return result

    if not probe(high):
        return Search("held", low, high, runs)
    if probe(low):
        return Search("flipped", low, high, runs)
    held, flipped = low, high
    while flipped - held >= max(resolution, share * (held + flipped) / 2):
        middle = (held + flipped) / 2
        if probe(middle):
            flipped = middle
        else:
            held = middle
    return Search("found", low, high, runs, (held + flipped) / 2, held, flipped)


# case lines

def case_values(log, wanted, where):
    """Values of the 11T case lines by (case, end), each wanted pair exactly once, with its column."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        if not strikerun.CASE.match(line.strip()):
            raise StudyError(f"{where}: garbled case line {line.strip()!r}")
        words = line.split()
        key = (words[2], words[3])
        if key in found:
            raise StudyError(f"{where}: case {key[0]} at the {key[1]} end is printed twice")
        values = dict(zip(words[4::2], map(float, words[5::2])))
        if values["flip"] not in (0.0, 1.0):
            raise StudyError(f"{where}: case {key[0]} at the {key[1]} end has flip {values['flip']:g}, not 0 or 1")
        found[key] = {"column": words[1], **values}
    check_keys(found, wanted, where, "case lines")
    return found


def case_values_6t(log, wanted, where):
    """Values of the 6T case lines by case name, each wanted case exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_6T.match(line.strip())
        if not match:
            raise StudyError(f"{where}: garbled case line {line.strip()!r}")
        column, name, flip, charge, margin = match.groups()
        if name in found:
            raise StudyError(f"{where}: case {name} is printed twice")
        if float(flip) not in (0.0, 1.0):
            raise StudyError(f"{where}: case {name} has flip {flip}, not 0 or 1")
        found[name] = {"column": column, "flip": float(flip), "charge": float(charge), "margin": float(margin)}
    check_keys(found, wanted, where, "case lines")
    return found


def check_keys(found, wanted, where, what):
    if set(found) != set(wanted):
        missing = sorted(" ".join(key) if isinstance(key, tuple) else key for key in set(wanted) - set(found))
        extra = sorted(" ".join(key) if isinstance(key, tuple) else key for key in set(found) - set(wanted))
        raise StudyError(f"{where}: {what} differ from the deck's cases (missing: {', '.join(missing) or 'none'}; "
                         f"not its own: {', '.join(extra) or 'none'})")


def retitle(text, title):
    """The deck with its title line replaced."""
    return title + "\n" + text.split("\n", 1)[1]


def write_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def pool_map(function, jobs, workers):
    jobs = list(jobs)
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        return list(pool.map(function, jobs))


def hold_cases():
    """Every legal node-polarity pair of the 11T in both states, struck in hold."""
    return [case for case in strike.main_cases() if case.onset == strike.HOLD]


# critical charge runners

def hold_probe_11t(case, end, corner, netlist, folder, sizes_path=SIZES["hard11t"]):
    """flips(charge) for one 11T hold case at one window end, alone in the strike bench's hold plan."""
    if case.onset != strike.HOLD:
        raise StudyError(f"{case.name} is not a hold case")
    folder = Path(folder)
    text = benches.with_saves(benches.render_strike([case], (end,), sizes_path=sizes_path))
    deck = write_deck(folder / "decks", f"{case.name}_{end}", text)
    count = 0

    def flips(charge):
        nonlocal count
        count += 1
        where = folder / f"{case.name}_{end}" / f"{count:02d}_{charge:.4f}fC"
        run = ngspice.run(deck, ["flips"], corner, netlist, where, params={"q_strike": charge * 1e-15})
        return case_values(run.log, {(case.name, end)}, where)[(case.name, end)]["flip"] == 1.0

    return flips


def hold_probe_6t(case, corner, netlist, folder, sizes_path=SIZES["sram6t"]):
    """flips(charge) for one 6T hold case, alone in its deck."""
    from . import strike6t

    folder = Path(folder)
    text = strike6t.render([case], sizes_path=str(sizes_path))
    deck = write_deck(folder / "decks", case.name, text)
    count = 0

    def flips(charge):
        nonlocal count
        count += 1
        where = folder / case.name / f"{count:02d}_{charge:.4f}fC"
        run = ngspice.run(deck, [], corner, netlist, where, params={"q_strike": charge * 1e-15}, cell="sram6t")
        # the 6T module's own parser checks its lines as well
        strike6t.case_lines(run.log)
        return case_values_6t(run.log, {case.name}, where)[case.name]["flip"] == 1.0

    return flips


def hold_cases_6t():
    from . import strike6t

    return [strike6t.Case(node, sign, state, strike.HOLD) for state in (0, 1) for node in ("d", "db")
            for sign in (1, -1)]


def qcrit(cell, corner, netlist, folder, workers=2, low=CHARGE_LOW, high=CHARGE_HIGH, resolution=RESOLUTION,
          share=SHARE, sizes_path=None):
    """Critical charge of every hold case of the cell (at both window ends for the 11T): rows of
    case, end and Search."""
    folder = Path(folder)
    sizes_path = sizes_path or SIZES[cell]
    if cell == "hard11t":
        jobs = [(case, end) for end in strike.WINDOW for case in hold_cases()]
        probe = lambda job: hold_probe_11t(job[0], job[1], corner, netlist, folder, sizes_path)
    else:
        jobs = [(case, "-") for case in hold_cases_6t()]
        probe = lambda job: hold_probe_6t(job[0], corner, netlist, folder, sizes_path)

    def one(job):
        return {"case": job[0].name, "end": job[1],
                "search": critical_charge(probe(job), low, high, resolution, share)}

    return pool_map(one, jobs, workers)


def qcrit_table(rows):
    lines = [f"{'case':14} {'end':4} {'qcrit_fc':>9} {'held_fc':>8} {'flipped_fc':>10} {'runs':>4}  result"]
    for row in rows:
        search = row["search"]
        numbers = ([f"{search.charge:9.2f}", f"{search.held:8.2f}", f"{search.flipped:10.2f}"]
                   if search.outcome == "found" else [f"{'-':>9}", f"{'-':>8}", f"{'-':>10}"])
        lines.append(f"{row['case']:14} {row['end']:4} {' '.join(numbers)} {search.runs:4d}  {search.describe()}")
    found = [row for row in rows if row["search"].outcome == "found"]
    if found:
        least = min(found, key=lambda row: row["search"].charge)
        lines.append(f"least critical charge: {least['search'].charge:.2f} fC ({least['case']}, {least['end']} end)")
    else:
        lines.append("least critical charge: none found in the searched range")
    flipped = [row for row in rows if row["search"].outcome == "flipped"]
    if flipped:
        lines.append(f"{len(flipped)} cases flip at the low end of the search")
    return lines


# window scans

def scan_leads(first_ps, last_ps, step_ps=SCAN_STEP_PS):
    """Onsets (ns before the event) from first_ps down to last_ps in steps of step_ps."""
    if step_ps <= 0 or (first_ps - last_ps) % step_ps or first_ps < last_ps:
        raise StudyError(f"a scan from {first_ps} to {last_ps} ps needs a whole number of {step_ps} ps steps")
    return [(first_ps - index * step_ps) / 1000 for index in range((first_ps - last_ps) // step_ps + 1)]


def onset_words(lead):
    if lead == 0:
        return "at"
    return f"{abs(lead):g} ns {'before' if lead > 0 else 'after'}"


def lead_text(lead):
    """A folder name for an onset, such as before1000ps or after0500ps."""
    return f"{'before' if lead >= 0 else 'after'}{abs(round(lead * 1000)):04d}ps"


def access_deck(lead, ends=tuple(strike.WINDOW), sizes_path=SIZES["hard11t"], tmax=benches.TMAX):
    """The read group's cases, every legal pair in both states, struck lead ns before the read's
    wordline 50% rise at the cell (after it where negative)."""
    cases = [strike.Case(node, sign, state, 1.0) for state in (0, 1) for node, sign in strike.pairs()]
    plan = benches.strike_bench(cases, ends)
    group = plan["groups"]["read"]
    t0 = round(group["cycles"][2].wl_rise + benches.WL_DELAY - lead, 4)
    for column in group["columns"]:
        column.t0 = t0
    text = benches.render_strike(plan=plan, sizes_path=sizes_path, tmax=tmax)
    title = (f"strike study: reduced columns struck {onset_words(lead)} the read's wordline 50% rise "
             "(generated by virsel.study from virsel/templates/strike.sp.j2)")
    return benches.with_saves(retitle(text, title)), [(column.case.name, column.end) for column in group["columns"]]


def periodic_deck(lead, ends=tuple(strike.WINDOW), sizes_path=SIZES["hard11t"], tmax=benches.TMAX):
    """The near_refresh set's cases, every legal pair in both states, struck lead ns before the
    periodic refresh's 50% rise (after it where negative)."""
    cases = [case for case in strike.review_cases(["near_refresh"]) if case.lead == 1.0]
    plan = benches.strikex_bench("near_refresh", cases, ends)
    group = plan["groups"]["near_refresh"]
    t0 = round(benches.review_event("near_refresh", "periodic", group["cycles"]) - lead, 4)
    for column in group["columns"]:
        column.t0 = t0
    text = benches.render_strikex("near_refresh", plan=plan, sizes_path=sizes_path, tmax=tmax)
    title = (f"strike study: reduced columns of the near refresh set struck {onset_words(lead)} the periodic "
             "refresh's 50% rise (generated by virsel.study from virsel/templates/strikex.sp.j2)")
    return retitle(text, title), [(column.case.name, column.end) for column in group["columns"]]


SCANS = {
    "access": {"deck": access_deck, "range": ACCESS_SCAN_PS, "stim": "stim_onset_1p0_ps",
               "event": "the read's wordline 50% rise"},
    "periodic": {"deck": periodic_deck, "range": PERIODIC_SCAN_PS, "stim": "stim_nr_pr1_ps",
                 "event": "the periodic refresh's 50% rise"},
}


def scan(kind, corner, netlist, folder, workers=2, charge=None, sizes_path=SIZES["hard11t"], tmax=benches.TMAX,
         leads=None):
    """One deck per onset, each holding every case at both window ends: a row per onset with the
    onset that the deck measured and each case's flip, restore error and margin."""
    if kind not in SCANS:
        raise StudyError(f"no scan {kind!r}; the scans are {', '.join(SCANS)}")
    spec = SCANS[kind]
    leads = scan_leads(*spec["range"]) if leads is None else list(leads)
    folder = Path(folder) / kind
    params = {"q_strike": charge * 1e-15} if charge is not None else None
    decks = {}
    for lead in leads:
        text, wanted = spec["deck"](lead, sizes_path=sizes_path, tmax=tmax)
        decks[lead] = (write_deck(folder / "decks", lead_text(lead), text), wanted)

    def one(lead):
        deck, wanted = decks[lead]
        where = folder / lead_text(lead)
        run = ngspice.run(deck, ["flips", spec["stim"]], corner, netlist, where, params=params)
        return {"lead": lead, "measured_ps": run.figures[spec["stim"]], "cases": case_values(run.log, wanted, where)}

    return pool_map(one, leads, workers)


def onset_summary(row):
    """Flips, worst restore error and least margin of the held cases of one onset."""
    values = list(row["cases"].values())
    held = [value["margin"] for value in values if value["flip"] == 0.0]
    return {"flips": int(sum(value["flip"] for value in values)),
            "restore_pct": max(value["restore"] for value in values),
            "margin_mv": min(held) if held else None}


def flip_window(rows):
    """Onsets (ns before the event) at which at least one case flipped, in scan order."""
    return [row["lead"] for row in rows if onset_summary(row)["flips"] > 0]


def window_text(leads):
    if not leads:
        return "none (no case flipped at any onset of the scan)"
    return ", ".join(f"{lead:g}" for lead in leads) + " ns before the event"


def scan_table(kind, rows, charge_text):
    spec = SCANS[kind]
    lines = [f"scan {kind}: onsets from {spec['range'][0] / 1000:g} to {spec['range'][1] / 1000:g} ns before "
             f"{spec['event']} (negative after it), {SCAN_STEP_PS} ps apart, {charge_text}",
             f"window (onsets at which a case flipped): {window_text(flip_window(rows))}",
             f"{'before_ns':>9} {'measured_ps':>11} {'flips':>5} {'restore_pct':>11} {'least_margin_mv':>15}"]
    for row in rows:
        summary = onset_summary(row)
        margin = f"{summary['margin_mv']:15.1f}" if summary["margin_mv"] is not None else f"{'all flipped':>15}"
        lines.append(f"{row['lead']:9.2f} {row['measured_ps']:11.1f} {summary['flips']:5d} "
                     f"{summary['restore_pct']:11.2f} {margin}")
    if kind == "access":
        first, last = RESTORE_SCAN_PS
        restore = [row for row in rows if last / 1000 <= row["lead"] <= first / 1000]
        lines.append(f"restore error against onset, {first / 1000:g} ns before the wordline down to its rise "
                     "(worst case and end at each onset):")
        lines.append(f"{'before_ns':>9} {'restore_pct':>11}  case")
        for row in restore:
            worst = max(row["cases"].items(), key=lambda item: item[1]["restore"])
            lines.append(f"{row['lead']:9.2f} {worst[1]['restore']:11.2f}  {worst[0][0]} {worst[0][1]}")
    lines.append(f"{'before_ns':>9} {'case':22} {'end':4} {'flip':>4} {'restore_pct':>11} {'margin_mv':>9}")
    for row in rows:
        for (name, end), value in row["cases"].items():
            lines.append(f"{row['lead']:9.2f} {name:22} {end:4} {value['flip']:4.0f} {value['restore']:11.2f} "
                         f"{value['margin']:9.1f}")
    return lines


# margin against charge

def margins(corner, netlist, folder, workers=2, charges=CHARGES, sizes_path=SIZES["hard11t"]):
    """The strike bench's and the strikex bench's merged figures at each charge (fC)."""
    folder = Path(folder)
    names = list(benches.STRIKE_DECKS) + list(benches.STRIKEX_DECKS)
    decks = {name: write_deck(folder / "decks", name, benches.render(name, sizes_path)) for name in names}

    def one(job):
        charge, name = job
        where = folder / f"q{charge:g}fC" / name
        run = ngspice.run(decks[name], strikerun.TOTALS + strikerun.stimuli(name), corner, netlist, where,
                          params={"q_strike": charge * 1e-15})
        strikerun.case_lines(name, run.log)
        return charge, name, run.figures

    parts = {}
    for charge, name, figures in pool_map(one, [(charge, name) for charge in charges for name in names], workers):
        parts.setdefault(charge, {})[name] = figures
    rows = []
    for charge in charges:
        found = parts[charge]
        bench = strikerun.merge({name: found[name] for name in benches.STRIKE_DECKS})
        review = strikerun.merge_strikex({name: found[name] for name in benches.STRIKEX_DECKS})
        rows.append({"charge": charge, "set": "strike", "margin_mv": bench["margin_mv"], "flips": bench["flips"],
                     "flips_low": bench["flips_low"], "flips_high": bench["flips_high"]})
        for name in strike.SETS:
            rows.append({"charge": charge, "set": name, "margin_mv": review[f"margin_{name}_mv"],
                         "flips": review[f"flips_{name}"], "flips_low": review[f"flips_{name}_low"],
                         "flips_high": review[f"flips_{name}_high"]})
    return rows


def margins_table(rows):
    lines = [f"{'charge_fc':>9} {'cases':13} {'margin_mv':>9} {'flips':>5} {'flips_low':>9} {'flips_high':>10}"]
    for row in rows:
        lines.append(f"{row['charge']:9g} {row['set']:13} {row['margin_mv']:9.1f} {row['flips']:5.0f} "
                     f"{row['flips_low']:9.0f} {row['flips_high']:10.0f}")
    lines.append("margin_mv is the least margin of d over the cases that held, or the least signed distance of d "
                 "or db over all cases when every case flipped")
    return lines


# hold strike to flip with no refresh

def crossing_block(columns, t0, window_ns):
    """Control lines that print, for each hold column, the first crossing of VDD/2 by d after the
    strike, and the flip: the last crossing, where d ends the window on the other side."""
    start, stop = kit.spice_ns(t0), kit.spice_ns(t0 + window_ns)
    lines = ["", f"* d against VDD/2 from the strike to {window_ns:g} ns after it, with no refresh"]
    for column in columns:
        c, cell = column.name, f"x{column.name}_0"
        far, beyond = ("max", "gt") if column.case.state == 0 else ("min", "lt")
        lines += [
            f"meas tran {c}_x_far {far} v({cell}.d) from={start}n to={stop}n",
            f"meas tran {c}_x_end find v({cell}.d) at={stop}n",
            f"if {c}_x_far {beyond} half",
            f"  meas tran {c}_x_first when v({cell}.d)=$&half cross=1 from={start}n to={stop}n",
            f"  let {c}_x_first_ns = ({c}_x_first - {start}e-9) * 1e9",
            f"  set {c}_x_first_text = \"$&{c}_x_first_ns\"",
            "else",
            f"  set {c}_x_first_text = none",
            "end",
            f"if {c}_x_end {beyond} half",
            f"  meas tran {c}_x_flip when v({cell}.d)=$&half cross=last from={start}n to={stop}n",
            f"  let {c}_x_flip_ns = ({c}_x_flip - {start}e-9) * 1e9",
            f"  set {c}_x_flip_text = \"$&{c}_x_flip_ns\"",
            "else",
            f"  set {c}_x_flip_text = none",
            "end",
            f"echo \"holdflip {c} {column.case.name} {column.end} first ${c}_x_first_text flip ${c}_x_flip_text "
            f"far $&{c}_x_far end $&{c}_x_end\"",
        ]
    return "\n".join(lines) + "\n"


HOLD_ANCHOR = 'echo "stim_hold_after_ns = $&hold_after_ns"\n'


def holdflip_deck(window_ns=HOLD_WINDOW_NS, step_ns=HOLD_STEP_NS, ends=tuple(strike.WINDOW),
                  sizes_path=SIZES["hard11t"]):
    """The strike bench's hold group with its read moved to the end of the window, so no refresh
    comes after the strike, and d's crossings of VDD/2 measured in the hold transient."""
    if not (window_ns > 0 and step_ns > 0):
        raise StudyError(f"a hold window and step above 0 are needed, not {window_ns:g} and {step_ns:g} ns")
    plan = benches.strike_bench(hold_cases(), ends)
    group = plan["groups"]["hold"]
    t0 = plan["hold_t0"]
    # the read's refresh asserts from its cycle's start, so the window ends before it
    read = benches.Cycle("read", t0 + window_ns)
    group["cycles"][2] = read
    group["measured"] = read
    group["stop"] = read.wl_fall + benches.FLIP_CHECK + benches.TAIL
    group["next_refresh"] = read.wl_rise - benches.LEAD
    text = benches.render_strike(plan=plan, sizes_path=sizes_path, hold_tmax=step_ns)
    if text.count(HOLD_ANCHOR) != 1:
        raise StudyError("the strike deck's hold transient has no single stim_hold_after_ns line to measure after")
    text = text.replace(HOLD_ANCHOR, HOLD_ANCHOR + crossing_block(group["columns"], t0, window_ns))
    title = (f"strike study: reduced columns struck in hold with no refresh for {window_ns:g} ns after the strike "
             "(generated by virsel.study from virsel/templates/strike.sp.j2)")
    return benches.with_saves(retitle(text, title)), [(column.case.name, column.end) for column in group["columns"]]


@dataclass(frozen=True)
class Crossing:
    """d against VDD/2 after one hold strike: the first crossing and the flip (ns after the
    strike, None where there is none within the window), and d at its furthest from its stored
    level and at the window's end (V)."""
    case: str
    end: str
    first_ns: float
    flip_ns: float
    d_far: float
    d_end: float

    def describe(self, window_ns):
        if self.flip_ns is None:
            return f"no flip within {window_ns:g} ns"
        return f"flips {self.flip_ns:.1f} ns after the strike"


def crossing_lines(log, wanted, where):
    """The holdflip lines of a deck by (case, end), each wanted pair exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("holdflip "):
            continue
        match = CROSSING.match(line.strip())
        if not match:
            raise StudyError(f"{where}: garbled crossing line {line.strip()!r}")
        _, name, end, first, flip, d_far, d_end = match.groups()
        if (name, end) in found:
            raise StudyError(f"{where}: crossing of {name} at the {end} end is printed twice")
        found[(name, end)] = Crossing(name, end, None if first == "none" else float(first),
                                      None if flip == "none" else float(flip), float(d_far), float(d_end))
    check_keys(found, wanted, where, "crossing lines")
    return found


def shortest_flip(crossings, window_ns):
    """The shortest time to a flip over the crossings, as text: beyond the window when none flips."""
    times = [crossing.flip_ns for crossing in crossings if crossing.flip_ns is not None]
    if not crossings:
        raise StudyError("no crossings to take the shortest of")
    if not times:
        return f"beyond {window_ns:g} ns (no case flipped within the window)"
    return f"{min(times):.1f} ns"


def holdflip(corner, netlist, folder, window_ns=HOLD_WINDOW_NS, step_ns=HOLD_STEP_NS, charge=None,
             sizes_path=SIZES["hard11t"]):
    """Every hold case at both window ends in one deck with no refresh after the strike: the
    crossings, each case line's charge error and the hold transient's own step check."""
    folder = Path(folder)
    text, wanted = holdflip_deck(window_ns, step_ns, sizes_path=sizes_path)
    deck = write_deck(folder / "decks", "holdflip", text)
    params = {"q_strike": charge * 1e-15} if charge is not None else None
    start = time.monotonic()
    run = ngspice.run(deck, ["charge_error_pct", "hold_compare_mv"], corner, netlist, folder / "run", params=params)
    seconds = time.monotonic() - start
    lines = case_values(run.log, wanted, folder / "run")
    crossings = crossing_lines(run.log, wanted, folder / "run")
    return {"crossings": [crossings[key] for key in wanted], "charge_pct": {key: lines[key]["charge"] for key in wanted},
            "charge_error_pct": run.figures["charge_error_pct"], "hold_compare_mv": run.figures["hold_compare_mv"],
            "seconds": seconds, "window_ns": window_ns, "step_ns": step_ns}


def holdflip_table(result):
    window = result["window_ns"]
    lines = [f"hold strike to flip with no refresh: window {window:g} ns after the strike, hold transient step up "
             f"to {result['step_ns']:g} ns between its breakpoints, run in {result['seconds']:.0f} s",
             f"strike charge error {result['charge_error_pct']:.3f}% of Q at most (limit {CHARGE_LIMIT_PCT:g}%), "
             f"hold transient against the 20 ps transient {result['hold_compare_mv']:.2f} mV at most",
             f"shortest time to a flip: {shortest_flip(result['crossings'], window)}"]
    for end in strike.WINDOW:
        own = [crossing for crossing in result["crossings"] if crossing.end == end]
        lines.append(f"shortest at the {end} end: {shortest_flip(own, window)}")
    lines.append(f"{'case':14} {'end':4} {'first_ns':>10} {'flip_ns':>10} {'d_far_v':>8} {'d_end_v':>8} "
                 f"{'charge_pct':>10}  result")
    for crossing in result["crossings"]:
        first = f"{crossing.first_ns:10.2f}" if crossing.first_ns is not None else f"{'none':>10}"
        flip = f"{crossing.flip_ns:10.2f}" if crossing.flip_ns is not None else f"{'none':>10}"
        charge = result["charge_pct"][(crossing.case, crossing.end)]
        lines.append(f"{crossing.case:14} {crossing.end:4} {first} {flip} {crossing.d_far:8.3f} {crossing.d_end:8.3f} "
                     f"{charge:10.3f}  "
                     f"{crossing.describe(window)}")
    lines.append("first_ns is d's first crossing of VDD/2 after the strike, and a flip is its last, with d still "
                 "on the other side at the window's end. d_far is d at its furthest from its stored level.")
    return lines


# batched strike bench against one run per case

def single_deck(case, end, sizes_path=SIZES["hard11t"]):
    """One main case at one window end alone, at the step of the bench deck that holds it."""
    name = next(name for name, onset in benches.STRIKE_DECKS.items() if onset == case.onset)
    return benches.with_saves(benches.render_strike([case], (end,), sizes_path=sizes_path, **benches.deck_steps(name)))


def compare_runs(batched, single):
    """Differences between the bench's case values and those of the runs per case: flips that differ
    and restore errors more than RESTORE_MATCH_PCT of VDD apart."""
    found = []
    check_keys(single, batched, "the runs per case", "cases")
    for key, value in batched.items():
        other = single[key]
        if value["flip"] != other["flip"]:
            found.append(f"{key[0]} {key[1]}: flip {value['flip']:.0f} batched, {other['flip']:.0f} alone")
        if abs(value["restore"] - other["restore"]) > RESTORE_MATCH_PCT:
            found.append(f"{key[0]} {key[1]}: restore {value['restore']:.2f}% batched, {other['restore']:.2f}% alone")
    return found


def timing(corner, netlist, folder, core=None, sizes_path=SIZES["hard11t"]):
    """The strike bench's four decks through strikerun.run, then each of its cases at each window
    end alone, one ngspice after another on one core."""
    folder = Path(folder)
    decks = {name: write_deck(folder / "decks", name, benches.render_strike_deck(name, sizes_path))
             for name in benches.STRIKE_DECKS}
    wanted = [(case.name, end) for end in strike.WINDOW for case in strike.main_cases()]
    cases = {case.name: case for case in strike.main_cases()}
    singles = {(name, end): write_deck(folder / "decks" / "alone", f"{name}_{end}",
                                       single_deck(cases[name], end, sizes_path)) for name, end in wanted}
    allowed = os.sched_getaffinity(0)
    core = min(allowed) if core is None else core
    if core not in allowed:
        raise StudyError(f"core {core} is not one this process may use ({', '.join(map(str, sorted(allowed)))})")
    os.sched_setaffinity(0, {core})
    try:
        start = time.monotonic()
        bench = strikerun.run(corner, netlist, folder / "bench", decks)
        bench_seconds = time.monotonic() - start
        batched = case_values(bench.log, wanted, folder / "bench")
        single = {}
        start = time.monotonic()
        for key, deck in singles.items():
            where = folder / "alone" / f"{key[0]}_{key[1]}"
            run = ngspice.run(deck, ["flips"], corner, netlist, where)
            single.update(case_values(run.log, {key}, where))
        single_seconds = time.monotonic() - start
    finally:
        os.sched_setaffinity(0, allowed)
    return {"core": core, "bench_seconds": bench_seconds, "single_seconds": single_seconds, "runs": len(singles),
            "differences": compare_runs(batched, single), "cases": len(wanted)}


def timing_table(result):
    lines = [f"core {result['core']}, one ngspice at a time",
             f"strike bench, 4 decks through strikerun.run: {result['bench_seconds']:.1f} s",
             f"one ngspice per case, {result['runs']} runs: {result['single_seconds']:.1f} s",
             f"ratio: {result['single_seconds'] / result['bench_seconds']:.2f}"]
    if result["differences"]:
        lines.append(f"the runs per case differ from the bench in {len(result['differences'])} places:")
        lines += [f"  {text}" for text in result["differences"]]
    else:
        lines.append(f"both gave the same flips and restore errors within {RESTORE_MATCH_PCT:g}% of VDD "
                     f"in all {result['cases']} case lines")
    return lines


# command

def check_netlist(cell, path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    if cell == "hard11t":
        try:
            return strikerun.extracted_netlist(cell, path)
        except strike.StrikeError as error:
            raise StudyError(str(error)) from None
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} can't be read as a netlist: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, flags=re.MULTILINE | re.IGNORECASE):
        raise StudyError(f"{path} holds no subcircuit {cell}")
    return path


def parse_charges(text):
    try:
        charges = [float(part) for part in text.split(",")]
    except ValueError:
        raise StudyError(f"charges {text!r} are not comma-separated numbers of fC") from None
    if not charges or any(not (math.isfinite(charge) and 0 < charge <= 1000) for charge in charges):
        raise StudyError(f"charges {text!r} must each lie above 0 and at most 1000 fC")
    return charges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.study", description="Run one part of the strike study.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--cell", default="hard11t", help="hard11t or sram6t (qcrit only)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="cell netlist (default: the extracted 11T of the last sign-off run, "
                                          "or signoff/sram6t.spice)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--folder", help="run folder (default build/sim/study/COMMAND-CELL-CORNER)")
    parser.add_argument("--sizes", help="device sizes of the access loads in JSON")
    parser.add_argument("--charge", type=float, help="strike charge in fC for window and holdflip "
                                                     "(default: the corner's)")
    parser.add_argument("--charges", default=",".join(f"{charge:g}" for charge in CHARGES),
                        help="margins: comma-separated charges in fC")
    parser.add_argument("--low", type=float, default=CHARGE_LOW, help="qcrit: low end of the search (fC)")
    parser.add_argument("--high", type=float, default=CHARGE_HIGH, help="qcrit: high end of the search (fC)")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="qcrit: bracket width (fC)")
    parser.add_argument("--share", type=float, default=SHARE, help="qcrit: bracket width as a share of the charge")
    parser.add_argument("--window-ns", type=float, default=HOLD_WINDOW_NS, help="holdflip: window after the strike")
    parser.add_argument("--step-ns", type=float, default=HOLD_STEP_NS, help="holdflip: hold transient step")
    parser.add_argument("--core", type=int, help="timing: the core to run on")
    args = parser.parse_args(argv)

    try:
        if args.cell not in SIZES:
            raise StudyError(f"no cell {args.cell!r}; the cells are {', '.join(SIZES)}")
        if args.cell != "hard11t" and args.command != "qcrit":
            raise StudyError(f"{args.command} strikes the 11T only; the 6T has a critical charge search (qcrit)")
        if args.corner not in ngspice.CORNERS:
            raise StudyError(f"unknown corner {args.corner!r}; the corners are {', '.join(ngspice.CORNERS)}")
        if args.workers < 1:
            raise StudyError(f"--workers must be at least 1, not {args.workers}")
        if args.charge is not None and not (math.isfinite(args.charge) and 0 < args.charge <= 1000):
            raise StudyError(f"--charge must lie above 0 and at most 1000 fC, not {args.charge:g}")
        charges = parse_charges(args.charges)
        netlist = check_netlist(args.cell, args.netlist or NETLISTS[args.cell])
        sizes_path = Path(args.sizes) if args.sizes else SIZES[args.cell]
        if not sizes_path.is_file():
            raise StudyError(f"no sizes file {sizes_path}")
        if args.command == "qcrit":
            # the searches' own checks, before any run
            critical_charge(lambda charge: False, args.low, args.high, args.resolution, args.share)
            if args.cell == "sram6t":
                try:
                    from . import strike6t  # noqa: F401
                except ImportError as error:
                    raise StudyError(f"the 6T strike bench can't be loaded: {error}") from None
        out = Path(args.out)
        if out.is_dir():
            raise StudyError(f"--out {out} is a folder; give the table's file name")
    except StudyError as error:
        print(f"virsel.study: error: {error}", file=sys.stderr)
        return 2

    folder = Path(args.folder or ROOT / "build" / "sim" / "study" / f"{args.command}-{args.cell}-{args.corner}")
    charge_text = (f"q_strike {args.charge:g} fC" if args.charge is not None else
                   f"q_strike {ngspice.corner_parameters(args.corner)['q_strike'] * 1e15:g} fC (the corner's)")
    head = [f"study {args.command}: netlist {netlist}, cell {args.cell}, corner {args.corner}"]
    start = time.monotonic()
    try:
        if args.command == "qcrit":
            rows = qcrit(args.cell, args.corner, netlist, folder, args.workers, args.low, args.high, args.resolution,
                         args.share, sizes_path)
            body = [f"search from {args.low:g} to {args.high:g} fC until the bracket is narrower than "
                    f"{args.resolution:g} fC or {args.share * 100:g}% of the charge, whichever is larger"]
            body += qcrit_table(rows)
        elif args.command == "window":
            body = [charge_text]
            for kind in SCANS:
                rows = scan(kind, args.corner, netlist, folder, args.workers, args.charge, sizes_path)
                body += scan_table(kind, rows, charge_text)
        elif args.command == "margins":
            body = margins_table(margins(args.corner, netlist, folder, args.workers, charges, sizes_path))
        elif args.command == "holdflip":
            result = holdflip(args.corner, netlist, folder, args.window_ns, args.step_ns, args.charge, sizes_path)
            body = [charge_text] + holdflip_table(result)
        else:
            body = timing_table(timing(args.corner, netlist, folder, args.core, sizes_path))
    except (StudyError, ngspice.SimError, benches.BenchError, strike.StrikeError, SizeError, OSError) as error:
        print(f"virsel.study: error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    out.parent.mkdir(parents=True, exist_ok=True)
    tail = f"ran in {seconds:.0f} s" + ("" if args.command == "timing" else f" with {args.workers} workers")
    out.write_text("\n".join(head + body + [tail]) + "\n")
    print(f"virsel.study: {args.command} wrote {out} in {seconds:.0f} s")
    if args.command == "holdflip" and result["charge_error_pct"] > CHARGE_LIMIT_PCT:
        print(f"virsel.study: error: the strike charge error {result['charge_error_pct']:.3f}% is above "
              f"{CHARGE_LIMIT_PCT:g}%, so the hold step of {args.step_ns:g} ns is too coarse", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
