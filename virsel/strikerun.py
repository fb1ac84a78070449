"""The strike bench as two decks, run one after the other on one thread, and their figures merged.

The hold deck decides the 24 hold cases and the read deck the 72 cases struck before a read. Each
prints its case lines and the totals of its own cases; the merge gives the figures that one deck of
both groups prints, by the same rules: flips and restore errors at the worse window end, the
greatest excursion, charge error and step difference, and the least margin over the cases that
held, or over all cases when every case flipped (README, Strike bench).

signoff runs `python3 -m virsel.strikerun` once for each corner and sample, with its header and
cell netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST; `python -m virsel.sim strike` runs the same
decks on a schematic through run()."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import benches, sim, strike

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in benches.STRIKE_DECKS}
ENDS = list(strike.WINDOW)

# totals that each deck prints, and how two of them combine
SUMMED = [f"flips_{end}" for end in ENDS] + ["held_cases"]
GREATEST = [f"restore_pct_{end}" for end in ENDS] + ["restore_pct_late", "excursion_v", "excursion_ns",
                                                     "charge_error_pct", "hold_compare_mv"]
LEAST = ["margin_held_mv", "margin_lost_mv"]
TOTALS = SUMMED + GREATEST + LEAST
# the deck's own timing, which only one deck measures
STIMULI = {"strike_hold": ["stim_hold_after_ns"],
           "strike_read": ["stim_onset_1p0_ps", "stim_onset_0p5_ps", "stim_onset_0p2_ps", "stim_lead_ps",
                           "stim_hold_ps"]}
CASE = re.compile(r"^case (c\d+) (\S+) (\S+) flip \S+ restore \S+ charge \S+ beyond \S+ for \S+ margin \S+$")


def expected_cases(name, ends=ENDS):
    """(case, end) pairs that a deck decides."""
    group = benches.STRIKE_DECKS[name]
    return {(case.name, end) for end in ends for case in strike.main_cases() if benches.strike_group(case) == group}


def case_lines(name, log, ends=ENDS):
    """A deck's case lines, each of its cases exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.match(line.strip())
        if not match:
            raise sim.SimError(f"{name}: garbled case line {line.strip()!r}")
        key = (match.group(2), match.group(3))
        if key in found:
            raise sim.SimError(f"{name}: case {key[0]} at the {key[1]} end is printed twice")
        found[key] = line.strip()
    wanted = expected_cases(name, ends)
    if set(found) != wanted:
        missing = sorted(f"{case} {end}" for case, end in wanted - set(found))
        extra = sorted(f"{case} {end}" for case, end in set(found) - wanted)
        raise sim.SimError(f"{name}: case lines differ from the deck's cases (missing: {', '.join(missing) or 'none'};"
                           f" not its own: {', '.join(extra) or 'none'})")
    return list(found.values())


def merge(parts):
    """The strike bench's figures from each deck's totals and timing; parts maps deck to figures."""
    missing = [name for name in DECKS if name not in parts]
    if missing:
        raise sim.SimError(f"no figures from the {', '.join(missing)} deck")
    for name, figures in parts.items():
        absent = [figure for figure in TOTALS + STIMULI[name] if figure not in figures]
        if absent:
            raise sim.SimError(f"{name}: no value for {', '.join(absent)}")
    totals = {}
    for figure in SUMMED:
        totals[figure] = sum(figures[figure] for figures in parts.values())
    for figure in GREATEST:
        totals[figure] = max(figures[figure] for figures in parts.values())
    for figure in LEAST:
        totals[figure] = min(figures[figure] for figures in parts.values())

    merged = dict(totals)
    merged["flips"] = max(totals[f"flips_{end}"] for end in ENDS)
    merged["restore_pct"] = max(totals[f"restore_pct_{end}"] for end in ENDS)
    merged["margin_mv"] = totals["margin_held_mv"] if totals["held_cases"] > 0 else totals["margin_lost_mv"]
    for name, names in STIMULI.items():
        for figure in names:
            merged[figure] = parts[name][figure]
    return {figure: merged[figure] for figure in benches.FIGURES["strike"]}


def report(lines, figures):
    """What the bench prints: every case line, then each figure as name = value."""
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in figures.items()]) + "\n"


def run(corner="tt", netlist="signoff/hard11t.spice", folder="build/sim/strike", decks=None):
    """Both decks at one corner through virsel.sim, on the given cell netlist."""
    decks = decks or DECKS
    folder = Path(folder)
    parts, lines = {}, []
    for name in DECKS:
        result = sim.run(decks[name], TOTALS + STIMULI[name], corner, netlist, folder / name)
        lines += case_lines(name, result.log)
        parts[name] = result.figures
    figures = merge(parts)
    log = report(lines, figures)
    (folder / "run.log").write_text(log)
    return sim.Run(corner, figures, folder, log)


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
        raise sim.SimError(f"a strike deck needs the two kit .lib lines, one .include of hard11t.spice and one "
                           f".param vdd= line, and has {found['libs']}, {found['include']} and {found['vdd']}")
    return "\n".join(lines) + "\n"


def run_signoff(environment):
    """Both decks under signoff's header and netlist; the report and each deck's seconds."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    absent = [name for name in names if not environment.get(name)]
    if absent:
        raise sim.SimError(f"{', '.join(absent)} not set: signoff runs this command, and "
                           "`python -m virsel.sim strike` runs the bench on a schematic")
    header, netlist, where = (Path(environment[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise sim.SimError(f"no file {path}")
    init = sim.kit_root() / "libs.tech/ngspice/.spiceinit"
    child = dict(environment, PDK_ROOT=str(sim.kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    parts, lines, seconds = {}, [], {}
    for name, deck in DECKS.items():
        if not deck.is_file():
            raise sim.SimError(f"no deck {deck}; `make benches` writes it")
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
            raise sim.SimError("ngspice is not on PATH") from error
        seconds[name] = time.monotonic() - start
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise sim.SimError(f"ngspice exited with {result.returncode} in {folder}")
        sim.check_log(log, folder)
        lines += case_lines(name, log)
        parts[name] = sim.parse_figures(log, TOTALS + STIMULI[name])
    return report(lines, merge(parts)), seconds


def main(argv=None):
    if argv:
        print("virsel.strikerun: error: takes no arguments; signoff runs it with its SIGNOFF_ settings",
              file=sys.stderr)
        return 2
    try:
        text, seconds = run_signoff(os.environ)
    except (sim.SimError, OSError) as error:
        print(f"virsel.strikerun: error: {error}", file=sys.stderr)
        return 1
    for name, value in seconds.items():
        print(f"deck {name} ran in {value:.1f} s")
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
