"""The strike benches as several decks, run one after the other on one thread, and their figures merged.

The strike bench is four decks (the hold cases, and one for each onset before a read) and the
strikex bench sixteen (one for each onset of each review set). Each deck prints its case lines and
the totals of its own cases, and the merge gives the bench's figures by the rules that one deck of
all cases would follow: flips and restore errors at the worse window end, the greatest excursion,
charge error and step difference, and the least margin over the cases that held, or over all
cases when every case flipped (doc/benches.rst).

signoff runs `python3 -m virsel.strikerun BENCH` once for each corner (and sample), with its header
and cell netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST; `python -m virsel.sim strike` runs the same
decks on a schematic through run(), and `virsel strike` runs a node's cases through campaign()."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import benches, ngspice, strike

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in benches.STRIKE_DECKS}
STRIKEX_DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in benches.STRIKEX_DECKS}
BENCH_DECKS = {"strike": DECKS, "strikex": STRIKEX_DECKS}
ENDS = list(strike.WINDOW)

# totals that each deck prints, and how two of them combine
SUMMED = [f"flips_{end}" for end in ENDS] + ["held_cases"]
GREATEST = [f"restore_pct_{end}" for end in ENDS] + ["restore_pct_late", "excursion_v", "excursion_ns",
                                                     "charge_error_pct", "hold_compare_mv"]
LEAST = ["margin_held_mv", "margin_lost_mv"]
TOTALS = SUMMED + GREATEST + LEAST
# the deck's own timing, which only one deck measures; the refresh of the read is measured by every
# read deck, and the least of them is the bench's
REFRESH = ["stim_lead_ps", "stim_hold_ps"]
VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^case (c\d+) (\S+) (\S+) flip {VALUE} restore {VALUE} charge {VALUE} beyond {VALUE} "
                  rf"for {VALUE} margin {VALUE}$")


def stimuli(name):
    """The timing figures that a deck prints of its own stimulus."""
    if name == "strike_hold":
        return ["stim_hold_after_ns"]
    if name in benches.STRIKE_DECKS:
        return [f"stim_onset_{name.removeprefix('strike_read_')}_ps"] + REFRESH
    if name in benches.STRIKEX_DECKS:
        return [f"stim_{strike.onset_label(*benches.STRIKEX_DECKS[name])}_ps"]
    raise ngspice.SimError(f"no strike deck named {name}")


def expected_cases(name, ends=ENDS):
    """(case, end) pairs that a deck decides."""
    try:
        cases = benches.deck_cases(name)
    except benches.BenchError as error:
        raise ngspice.SimError(str(error)) from None
    return {(case.name, end) for end in ends for case in cases}


def case_lines(name, log, ends=ENDS):
    """A deck's case lines, each of its cases exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.match(line.strip())
        if not match:
            raise ngspice.SimError(f"{name}: garbled case line {line.strip()!r}")
        key = (match.group(2), match.group(3))
        if key in found:
            raise ngspice.SimError(f"{name}: case {key[0]} at the {key[1]} end is printed twice")
        found[key] = line.strip()
    wanted = expected_cases(name, ends)
    if set(found) != wanted:
        missing = sorted(f"{case} {end}" for case, end in wanted - set(found))
        extra = sorted(f"{case} {end}" for case, end in set(found) - wanted)
        raise ngspice.SimError(f"{name}: case lines differ from the deck's cases (missing: {', '.join(missing) or 'none'};"
                           f" not its own: {', '.join(extra) or 'none'})")
    return list(found.values())


def check_parts(parts, decks):
    missing = [name for name in decks if name not in parts]
    if missing:
        raise ngspice.SimError(f"no figures from the {', '.join(missing)} deck")
    for name, figures in parts.items():
        absent = [figure for figure in TOTALS + stimuli(name) if figure not in figures]
        if absent:
            raise ngspice.SimError(f"{name}: no value for {', '.join(absent)}")


def combine(parts):
    """Totals over several decks, and the figures that one deck of all their cases would print."""
    totals = {}
    for figure in SUMMED:
        totals[figure] = sum(figures[figure] for figures in parts)
    for figure in GREATEST:
        totals[figure] = max(figures[figure] for figures in parts)
    for figure in LEAST:
        totals[figure] = min(figures[figure] for figures in parts)
    totals["flips"] = max(totals[f"flips_{end}"] for end in ENDS)
    totals["restore_pct"] = max(totals[f"restore_pct_{end}"] for end in ENDS)
    totals["margin_mv"] = totals["margin_held_mv"] if totals["held_cases"] > 0 else totals["margin_lost_mv"]
    return totals


def merge(parts):
    """The strike bench's figures from each deck's totals and timing; parts maps deck to figures."""
    check_parts(parts, DECKS)
    merged = combine([parts[name] for name in DECKS])
    for name in DECKS:
        for figure in stimuli(name):
            if figure not in REFRESH:
                merged[figure] = parts[name][figure]
    reads = [name for name in DECKS if name != "strike_hold"]
    for figure in REFRESH:
        merged[figure] = min(parts[name][figure] for name in reads)
    return {figure: merged[figure] for figure in benches.FIGURES["strike"]}


def merge_strikex(parts):
    """The strikex bench's figures: each set's own, and the greatest and least over all sets."""
    check_parts(parts, STRIKEX_DECKS)
    overall = combine([parts[name] for name in STRIKEX_DECKS])
    merged = {figure: overall[figure] for figure in ("restore_pct_late", "excursion_v", "excursion_ns",
                                                     "charge_error_pct", "margin_mv")}
    for deck in strike.SETS:
        own = combine([parts[name] for name, onset in benches.STRIKEX_DECKS.items() if onset[0] == deck])
        merged[f"flips_{deck}"] = own["flips"]
        for end in ENDS:
            merged[f"flips_{deck}_{end}"] = own[f"flips_{end}"]
        merged[f"margin_{deck}_mv"] = own["margin_mv"]
        if deck == "after_write":
            merged["restore_pct_after_write"] = own["restore_pct"]
    for name in STRIKEX_DECKS:
        for figure in stimuli(name):
            merged[figure] = parts[name][figure]
    return {figure: merged[figure] for figure in benches.FIGURES["strikex"]}


MERGES = {"strike": merge, "strikex": merge_strikex}


# how far a deck at a larger tmax may lie from the same deck at 20 ps (the plan, Figures and benches)
STEP_BOUNDS = {"restore": 0.05, "margin": 3.0, "beyond": 0.003, "charge": 0.2}
FIGURE_BOUNDS = {"restore_pct_low": 0.05, "restore_pct_high": 0.05, "restore_pct_late": 0.05,
                 "margin_held_mv": 3.0, "margin_lost_mv": 3.0, "hold_compare_mv": 3.0, "excursion_v": 0.003,
                 "charge_error_pct": 0.2}
EQUAL_FIGURES = ["flips_low", "flips_high", "held_cases"]
# crossings are interpolated between solver steps, and a lead near zero can't move by 1% of itself
TIME_SHARE = 0.01
TIME_FLOOR_PS = 1.0


def step_differences(name, coarse, fine):
    """Where a deck's log at a larger tmax (coarse) lies outside the plan's bounds from its log at
    20 ps (fine), and the largest difference of each kind. The time that each case spends beyond
    its rail is not compared, because it turns on where a slow tail crosses the rail, and the
    deck at 20 ps moved it by up to 10% against 10 ps at tt."""
    found, largest = [], {}

    def check(what, kind, a, b, bound):
        difference = abs(a - b)
        largest[kind] = max(largest.get(kind, 0.0), difference)
        if difference > bound:
            found.append(f"{what}: {a:g} against {b:g} at 20 ps")

    coarse_lines = {tuple(line.split()[2:4]): line.split() for line in case_lines(name, coarse)}
    fine_lines = {tuple(line.split()[2:4]): line.split() for line in case_lines(name, fine)}
    for key, words in coarse_lines.items():
        values = dict(zip(words[4::2], map(float, words[5::2])))
        reference = dict(zip(fine_lines[key][4::2], map(float, fine_lines[key][5::2])))
        if values["flip"] != reference["flip"]:
            found.append(f"{' '.join(key)} flip: {values['flip']:g} against {reference['flip']:g} at 20 ps")
        for field, bound in STEP_BOUNDS.items():
            check(f"{' '.join(key)} {field}", field, values[field], reference[field], bound)

    names = TOTALS + stimuli(name)
    figures, reference = ngspice.parse_figures(coarse, names), ngspice.parse_figures(fine, names)
    for figure in EQUAL_FIGURES:
        if figures[figure] != reference[figure]:
            found.append(f"{figure}: {figures[figure]:g} against {reference[figure]:g} at 20 ps")
    for figure, bound in FIGURE_BOUNDS.items():
        check(figure, figure, figures[figure], reference[figure], bound)
    for figure in ["excursion_ns"] + stimuli(name):
        scale = max(abs(reference[figure]), TIME_FLOOR_PS / TIME_SHARE if figure.endswith("_ps") else 0.0)
        difference = abs(figures[figure] - reference[figure])
        share = difference / scale if scale else float(difference > 0)
        largest["time_share"] = max(largest.get("time_share", 0.0), share)
        if share > TIME_SHARE:
            found.append(f"{figure}: {figures[figure]:g} against {reference[figure]:g} at 20 ps")
    return found, largest


def report(lines, figures):
    """What the bench prints: every case line, then each figure as name = value."""
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in figures.items()]) + "\n"


def run(corner="tt", netlist="signoff/hard11t.spice", folder="build/sim/strike", decks=None, bench="strike"):
    """A bench's decks at one corner through virsel.ngspice, on the given cell netlist."""
    decks = decks or BENCH_DECKS[bench]
    folder = Path(folder)
    parts, lines = {}, []
    for name in BENCH_DECKS[bench]:
        result = ngspice.run(decks[name], TOTALS + stimuli(name), corner, netlist, folder / name)
        lines += case_lines(name, result.log)
        parts[name] = result.figures
    figures = MERGES[bench](parts)
    log = report(lines, figures)
    (folder / "run.log").write_text(log)
    return ngspice.Run(corner, figures, folder, log)


# under signoff

def signoff_deck(text, header, netlist):
    """The deck with signoff's header in place of its kit sections, signoff's cells in place of its
    own, and the header's supply in place of its own."""
    lines, found = [], {"libs": 0, "include": 0, "vdd": 0}
    for line in text.splitlines():
        if line.startswith(".lib cornerMOSlv.lib") or line.startswith(".lib cornerMOShv.lib"):
            found["libs"] += 1
            if found["libs"] == 1:
                lines.append(f".include {header}")
            continue
        if line.startswith(".include ") and line.endswith("hard11t.spice"):
            found["include"] += 1
            line = f".include {netlist}"
        elif line.startswith(".param vdd="):
            found["vdd"] += 1
            line = re.sub(r"^\.param vdd=\S+", ".param", line)
            if line == ".param":
                continue
        lines.append(line)
    if found != {"libs": 2, "include": 1, "vdd": 1}:
        raise ngspice.SimError(f"a strike deck needs the two kit .lib lines, one .include of hard11t.spice and one "
                           f".param vdd= line, and has {found['libs']}, {found['include']} and {found['vdd']}")
    return "\n".join(lines) + "\n"


def run_signoff(environment, bench="strike"):
    """A bench's decks under signoff's header and netlist; the report and each deck's seconds."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    absent = [name for name in names if not environment.get(name)]
    if absent:
        raise ngspice.SimError(f"{', '.join(absent)} not set: signoff runs this command, and "
                           "`python -m virsel.sim strike` runs the bench on a schematic")
    header, netlist, where = (Path(environment[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise ngspice.SimError(f"no file {path}")
    init = ngspice.kit_root() / "libs.tech/ngspice/.spiceinit"
    child = dict(environment, PDK_ROOT=str(ngspice.kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    parts, lines, seconds = {}, [], {}
    for name, deck in BENCH_DECKS[bench].items():
        if not deck.is_file():
            raise ngspice.SimError(f"no deck {deck}; `make benches` writes it")
        folder = where / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(signoff_deck(deck.read_text(), header.resolve(), netlist.resolve()))
        shutil.copy(init, folder / ".spiceinit")
        start = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=child, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise ngspice.SimError("ngspice is not on PATH") from error
        seconds[name] = time.monotonic() - start
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise ngspice.SimError(f"ngspice exited with {result.returncode} in {folder}")
        ngspice.check_log(log, folder)
        lines += case_lines(name, log)
        parts[name] = ngspice.parse_figures(log, TOTALS + stimuli(name))
    return report(lines, MERGES[bench](parts)), seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCH_DECKS:
        print(f"virsel.strikerun: error: give one bench, {' or '.join(BENCH_DECKS)}; signoff runs it with its "
              "SIGNOFF_ settings", file=sys.stderr)
        return 2
    try:
        text, seconds = run_signoff(os.environ, argv[0])
    except (ngspice.SimError, OSError) as error:
        print(f"virsel.strikerun: error: {error}", file=sys.stderr)
        return 1
    for name, value in seconds.items():
        print(f"deck {name} ran in {value:.1f} s")
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# `virsel strike`: one node's legal polarities in both states, over the main and review cases

CELLS = ("hard11t",)
CORNER_GROUPS = {"typical": ["tt"], "slow": ["ss_cold", "ss_hot"], "fast": ["ff_cold", "ff_hot"],
                 "all": list(ngspice.CORNERS)}
CASE_SETS = ("main",) + tuple(strike.SETS)
CHARGE = re.compile(r"^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*([afpn]?)C?$")
PREFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def parse_charge(text):
    """A strike's charge in coulombs from 20f, 20fC, 0.02p or 2e-14."""
    if text.strip().startswith("-"):
        raise strike.StrikeError(f"charge {text!r} is negative; give its size, and the sign with --polarity")
    match = CHARGE.match(text.strip())
    if not match:
        raise strike.StrikeError(f"charge {text!r} is not a number with an optional a, f, p or n prefix, such as 20f")
    value = float(match.group(1) + (match.group(2) or "")) * PREFIX[match.group(3)]
    if value <= 0 or value > 1e-12:
        raise strike.StrikeError(f"charge {text!r} must lie above 0 and at most 1 pC; the polarity gives its sign")
    return value


def parse_corners(text):
    """Corner names and groups, comma separated, each corner once, in the specification's order."""
    wanted = set()
    for name in (part.strip() for part in text.split(",")):
        if name in CORNER_GROUPS:
            wanted.update(CORNER_GROUPS[name])
        elif name in ngspice.CORNERS:
            wanted.add(name)
        else:
            raise strike.StrikeError(f"unknown corner {name!r}; the corners are {', '.join(ngspice.CORNERS)}, "
                                     f"and the groups {', '.join(CORNER_GROUPS)}")
    return [corner for corner in ngspice.CORNERS if corner in wanted]


def node_cases(node, polarity=None, sets=CASE_SETS):
    """The cases of one node: its legal polarities, or the one given, in both states."""
    signs = strike.POLARITIES.get(node)
    if signs is None:
        raise strike.StrikeError(f"no strike node {node!r}; the nodes are {', '.join(strike.POLARITIES)}")
    if polarity is not None:
        strike.check_strike(node, polarity, 0)
        signs = (polarity,)
    unknown = [name for name in sets if name not in CASE_SETS]
    if unknown:
        raise strike.StrikeError(f"unknown case set {', '.join(unknown)}; the sets are {', '.join(CASE_SETS)}")
    found = {}
    if "main" in sets:
        found["main"] = [case for case in strike.main_cases() if case.node == node and case.sign in signs]
    for name in strike.SETS:
        if name in sets:
            found[name] = [case for case in strike.review_cases([name]) if case.node == node and case.sign in signs]
    return found


EXTRACTED = "build/signoff/{cell}/netlists/{cell}.spice"
PORTS = {"hard11t": "BL WL WLB RF RFB WCT VDD VSS"}
KIT_DEVICES = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b")


def extracted_netlist(cell, path=None):
    """The extracted netlist of a sign-off run, checked to hold the named cell with its ports."""
    path = Path(path or EXTRACTED.format(cell=cell))
    if not path.is_file():
        raise strike.StrikeError(f"no extracted netlist {path}; a sign-off run (`virsel signoff {cell}`) writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise strike.StrikeError(f"{path} can't be read as a netlist: {error}") from None
    heads = re.findall(r"^\.subckt\s+(\S+)(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not heads:
        raise strike.StrikeError(f"{path} holds no .subckt; it is not a netlist of a cell")
    found = {name: ports.split() for name, ports in heads}
    if cell not in found:
        raise strike.StrikeError(f"{path} holds no subcircuit {cell} (it holds {', '.join(found)})")
    if found[cell] != PORTS[cell].split():
        raise strike.StrikeError(f"{path}: {cell} has the ports {' '.join(found[cell])}, not {PORTS[cell]}")
    head = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, flags=re.MULTILINE | re.IGNORECASE)
    ends = re.compile(r"^\.ends\b", flags=re.MULTILINE | re.IGNORECASE).search(text, head.end())
    if not ends:
        raise strike.StrikeError(f"{path}: the subcircuit {cell} has no .ends")
    if not KIT_DEVICES.search(text, head.end(), ends.start()):
        raise strike.StrikeError(f"{path}: the subcircuit {cell} holds no device of the kit")
    return path


def campaign_decks(cases, sizes_path):
    """The bench decks that hold the given cases, whole, so that every case line is the one that the
    bench prints at that corner: (set, deck name, text)."""
    decks = []
    for name, listed in cases.items():
        for deck in benches.STRIKE_DECKS if name == "main" else benches.STRIKEX_DECKS:
            if set(listed) & set(benches.deck_cases(deck)):
                decks.append((name, deck, benches.render(deck, sizes_path)))
    return decks


def campaign(cell="hard11t", node="a2", charge=20e-15, corners=("tt",), polarity=None, sets=CASE_SETS,
             ends=tuple(strike.WINDOW), workers=None, sizes_path="sizes/default.json", out="build/strike",
             netlist=None, progress=None, decks=None):
    """Strike one node at the given corners, each deck in its own ngspice on one thread, at most
    workers at a time; one row for each case, end and corner: flip, restore error and margin.

    netlist is a cell netlist to strike in place of the schematic of the sizes, such as the
    extracted one of a sign-off run; progress, where given, is called with a line of text as each
    corner and set finishes; decks, where given, keeps only the cases of those bench decks."""
    import threading
    from concurrent.futures import ThreadPoolExecutor

    from . import netlist as netlists

    if cell not in CELLS:
        raise strike.StrikeError(f"no cell {cell!r} to strike; the cells are {', '.join(CELLS)}")
    cases = node_cases(node, polarity, sets)
    for end in ends:
        if end not in strike.WINDOW:
            raise strike.StrikeError(f"no window end {end!r}; the ends are {', '.join(strike.WINDOW)}")
    unknown = [corner for corner in corners if corner not in ngspice.CORNERS]
    if unknown:
        raise strike.StrikeError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(ngspice.CORNERS)}")
    if not corners:
        raise strike.StrikeError("no corner to run")
    if decks is not None:
        unknown = [deck for deck in decks if deck not in benches.STRIKE_DECKS and deck not in benches.STRIKEX_DECKS]
        if unknown:
            raise strike.StrikeError(f"no strike or strikex deck {', '.join(unknown)}")
        cases = {name: [case for case in listed if any(case in benches.deck_cases(deck) for deck in decks)]
                 for name, listed in cases.items()}
        cases = {name: listed for name, listed in cases.items() if listed}
        if not cases:
            raise strike.StrikeError(f"the decks {', '.join(decks)} hold no case of node {node}")
    source = extracted_netlist(cell, netlist) if netlist is not None else None

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    cell_netlist = folder / f"{cell}.spice"
    if source is None:
        cell_netlist.write_text(netlists.hard11t(sizes_path))
    else:
        shutil.copy(source, cell_netlist)
    runs = {}
    for name, deck, text in campaign_decks(cases, sizes_path):
        path = folder / f"{deck}.sp"
        path.write_text(text)
        runs[deck] = (name, path)

    remaining = {}
    for corner in corners:
        for name, _ in runs.values():
            remaining[(corner, name)] = remaining.get((corner, name), 0) + 1
    done = []
    lock = threading.Lock()

    def one(job):
        corner, deck = job
        name, path = runs[deck]
        result = ngspice.run(path, ["flips"], corner, cell_netlist, folder / corner / deck, {"q_strike": charge})
        wanted = {(case.name, end) for case in cases[name] if case in set(benches.deck_cases(deck)) for end in ends}
        rows = []
        for line in case_lines(deck, result.log):
            words = line.split()
            if (words[2], words[3]) not in wanted:
                continue
            values = dict(zip(words[4::2], words[5::2]))
            rows.append({"corner": corner, "set": name, "case": words[2], "end": words[3],
                         "flip": int(float(values["flip"])), "restore_pct": float(values["restore"]),
                         "margin_mv": float(values["margin"])})
        expected = len(wanted)
        if len(rows) != expected:
            raise ngspice.SimError(f"{folder / corner / deck}: {len(rows)} case lines for {expected} cases")
        with lock:
            remaining[(corner, name)] -= 1
            if remaining[(corner, name)] == 0:
                done.append((corner, name))
                if progress:
                    progress(f"{corner} {name} done ({len(done)} of {len(remaining)})")
        return rows

    jobs = [(corner, deck) for corner in corners for deck in runs]
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        rows = [row for rows in pool.map(one, jobs) for row in rows]
    order = {name: index for index, name in enumerate(CASE_SETS)}
    return sorted(rows, key=lambda row: (list(ngspice.CORNERS).index(row["corner"]), order[row["set"]]))


def table(rows, netlist=None):
    """The campaign's rows as a text table, one line for each case, end and corner, under a heading
    that names the netlist that ran."""
    lines = [f"netlist: {netlist}"] if netlist else []
    lines += [f"{'corner':8} {'set':13} {'case':24} {'end':4} {'flip':>4} {'restore %':>9} {'margin mV':>9}"]
    for row in rows:
        lines.append(f"{row['corner']:8} {row['set']:13} {row['case']:24} {row['end']:4} {row['flip']:4d} "
                     f"{row['restore_pct']:9.2f} {row['margin_mv']:9.1f}")
    flips = sum(row["flip"] for row in rows)
    least = min((row["margin_mv"] for row in rows if not row["flip"]), default=None)
    lines.append(f"{len(rows)} cases, {flips} flipped" +
                 (f", least margin of those held {least:.1f} mV" if least is not None else ", none held"))
    return "\n".join(lines) + "\n"
