"""The refresh study: thin- against thick-oxide refresh devices, and the refresh levels that row 2 needs."""

import argparse
import json
import re
import shlex
import sys
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import benches, kit, netlist, ngspice, sizes as sizing, strike, strikerun
from .study import StudyError, case_values, pool_map

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "default.json"
FOLDER = ROOT / "build" / "refresh_study"
COMMANDS = ("attempts", "levels")

VDD = 1.2
# thin oxide on every terminal pair (Refresh levels), below the 1.6 V of its model cards
THIN_LIMIT = 1.5
THIN = {"M5": "sg13_lv_pmos", "M8": "sg13_lv_nmos"}
REFRESH_GATES = {"M5": "RFB", "M8": "RF"}

# the levels sweep at one corner (V): VNN at the low end's VPP, then VPP at the low end's VNN
SWEEP_VNN = (-1.1, -1.2, -1.3, -1.4, -1.5, -1.6, -1.7)
SWEEP_VPP = (1.8, 2.0, 2.2, 2.4, 2.6)
SWEEP_CORNER = "ss_hot"

# the deck's level line, such as ".param vdd=1.2 vpp_low=2.4 vnn_low=-1.5 vpp_high=2.6 vnn_high=-1.7"
LEVELS_LINE = re.compile(r"^\.param vdd=(\S+)((?: vpp_[a-z]+=\S+ vnn_[a-z]+=\S+)+)$", re.MULTILINE)
LEVEL_USE = re.compile(r"\{(vpp|vnn)_([a-z]+)\}")


@dataclass(frozen=True)
class Attempt:
    number: int
    title: str
    thin: bool
    window: dict
    note: str = ""

    @property
    def devices(self):
        if self.thin:
            return "M8 sg13_lv_nmos, M5 sg13_lv_pmos"
        return "M8 sg13_hv_nmos, M5 sg13_hv_pmos"


ATTEMPTS = (
    Attempt(1, "thin-oxide refresh devices at rail levels", True, {"low": {"vpp": VDD, "vnn": 0.0}},
            "RF swings from 0 to VDD and RFB from VDD to 0 V."),
    Attempt(2, "thin-oxide refresh devices with RF at 1.5 V", True, {"low": {"vpp": 1.5, "vnn": -0.3}},
            "RF swings from 0 to 1.5 V and RFB from VDD to -0.3 V. RFB at -0.3 V (1.5 V below VDD) is our "
            "reading of \"RF at 1.5 V\" applied to both lines, so that no thin-oxide pair sees more than 1.5 V."),
    Attempt(3, "thick-oxide refresh devices at VPP and VNN", False, strike.WINDOW,
            "The landed design, sizes/default.json unchanged, at both ends of the boost window, with the "
            "strike bench's own decks."),
)


# limits

def row_limit(name, limits=ngspice.LIMITS):
    """The max of a locked row of the specification."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise StudyError(f"no limits file {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{limits}: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == name:
            if "max" not in row:
                raise StudyError(f"{limits}: row {name} has no max")
            return float(row["max"])
    raise StudyError(f"{limits} has no row {name}")


def refresh_pairs(levels, vdd=VDD):
    """The largest voltage across any two terminals of M8 and of M5 at the hold and refresh levels,
    with their channel ends at either rail: RF from 0 to vpp on M8 (body at VSS), RFB from VDD to
    vnn on M5 (body at VDD)."""
    gates = {"M8": (0.0, levels["vpp"]), "M5": (vdd, levels["vnn"])}
    bodies = {"M8": 0.0, "M5": vdd}
    found = {}
    for device, swing in gates.items():
        largest = 0.0
        for gate, drain, source in product(swing, (0.0, vdd), (0.0, vdd)):
            values = (gate, drain, source, bodies[device])
            largest = max(largest, max(values) - min(values))
        found[device] = round(largest, 6)
    return found


def check_thin_levels(window, vdd=VDD, limit=THIN_LIMIT):
    """Refuse levels that put more than the thin oxide's limit across a thin-oxide refresh device."""
    for end, levels in window.items():
        for device, volts in refresh_pairs(levels, vdd).items():
            if volts > limit + 1e-9:
                raise StudyError(f"the {end} levels (RF to {levels['vpp']:g} V, RFB to {levels['vnn']:g} V) put "
                                 f"{volts:g} V across thin-oxide {device}, above its {limit:g} V")


# sizes and netlists

def thin_sizes(source=SIZES):
    """The sizes with M5 and M8 moved to thin oxide at the same W and L."""
    data = json.loads(Path(source).read_text())
    for name, model in THIN.items():
        if name not in data.get("devices", {}):
            raise StudyError(f"{source}: no device {name}")
        data["devices"][name]["type"] = model
    return data


def thin_sizes_text(source=SIZES):
    """The sizes file's text with only the model of M5 and M8 changed, so that a diff shows just those two."""
    text = Path(source).read_text()
    for name, model in THIN.items():
        entry = re.compile(rf'("{name}"\s*:\s*{{\s*"type"\s*:\s*")([^"]+)(")')
        text, count = entry.subn(lambda match: match.group(1) + model + match.group(3), text)
        if count != 1:
            raise StudyError(f"{source}: expected one entry of {name} starting with its type, found {count}")
    if json.loads(text) != thin_sizes(source):
        raise StudyError(f"{source}: the thin-oxide copy differs from the sizes in more than M5 and M8")
    return text


def write_sizes(folder, attempt, source=SIZES):
    """The sizes file of an attempt in its run folder; the landed sizes for thick oxide."""
    if not attempt.thin:
        return Path(source)
    path = Path(folder) / "sizes_thin.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(thin_sizes_text(source))
    return path


@contextmanager
def refresh_oxide(thin):
    """sizes.load holds M5 and M8 to thick oxide. Attempts 1 and 2 break that rule on purpose, so it is
    lifted while their netlist and decks are rendered, and put back at once."""
    if not thin:
        yield
        return
    landed = sizing.CELLS["hard11t"]
    sizing.CELLS["hard11t"] = (landed[0], landed[1], set())
    try:
        yield
    finally:
        sizing.CELLS["hard11t"] = landed


def refresh_devices(text):
    """Model of M5 and M8 in a rendered hard11t netlist."""
    found = {}
    for name, gate in REFRESH_GATES.items():
        match = re.search(rf"^X{name} \S+ {gate} \S+ \S+ (sg13_\w+) ", text, flags=re.MULTILINE)
        if not match:
            raise StudyError(f"the netlist has no {name} on {gate}")
        found[name] = match.group(1)
    return found


# decks

def with_levels(text, window, vdd=VDD):
    """The deck with its refresh levels set to those of window, one pair for each end."""
    lines = LEVELS_LINE.findall(text)
    if len(lines) != 1:
        raise StudyError(f"a strike deck needs one .param line of vdd and the window's levels, and has {len(lines)}")
    if float(lines[0][0]) != vdd:
        raise StudyError(f"the deck's vdd is {lines[0][0]}, not {vdd:g} V")
    used = {end for _, end in LEVEL_USE.findall(text)}
    missing = sorted(used - set(window))
    if missing:
        raise StudyError(f"the deck drives the {', '.join(missing)} end, which has no levels here")
    line = f".param vdd={lines[0][0]}" + "".join(f" vpp_{end}={levels['vpp']:g} vnn_{end}={levels['vnn']:g}"
                                                  for end, levels in window.items())
    return LEVELS_LINE.sub(lambda match: line, text)


def render_decks(folder, sizes_path, window):
    """The strike bench's four decks for the ends of window at its levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {}
    for name in benches.STRIKE_DECKS:
        text = benches.render_strike_deck(name, str(sizes_path), ends=tuple(window))
        decks[name] = folder / f"{name}.sp"
        decks[name].write_text(with_levels(text, window))
    return decks


def prepare(attempt, folder, window=None):
    """Sizes, netlist and decks of an attempt in its own folder."""
    window = attempt.window if window is None else window
    if attempt.thin:
        check_thin_levels(window)
    folder = Path(folder)
    sizes_path = write_sizes(folder, attempt)
    with refresh_oxide(attempt.thin):
        text = netlist.hard11t(str(sizes_path))
        decks = render_decks(folder, sizes_path, window)
    wanted = THIN if attempt.thin else {"M5": "sg13_hv_pmos", "M8": "sg13_hv_nmos"}
    if refresh_devices(text) != wanted:
        raise StudyError(f"the netlist of attempt {attempt.number} has {refresh_devices(text)}, not {wanted}")
    cell = folder / "hard11t.spice"
    cell.write_text(text)
    return {"sizes": sizes_path, "netlist": cell, "decks": decks, "window": window}


# logs

def deck_rows(name, log, ends, where):
    """One row for each case and end of a deck's log, checked against the totals that it prints."""
    cases = {case.name: case for case in benches.deck_cases(name)}
    wanted = {(case, end) for case in cases for end in ends}
    values = case_values(log, wanted, where)
    try:
        figures = ngspice.parse_figures(log, [f"{kind}_{end}" for end in ends for kind in ("flips", "restore_pct")])
    except ngspice.SimError as error:
        raise StudyError(f"{where}: {error}") from None
    rows = []
    for (case, end), value in sorted(values.items(), key=lambda item: (ends.index(item[0][1]), item[0][0])):
        rows.append({"case": case, "end": end, "deck": name, "restored": cases[case].restored,
                     "flip": int(value["flip"]), "restore": value["restore"], "margin": value["margin"]})
    for end in ends:
        own = [row for row in rows if row["end"] == end]
        flips = sum(row["flip"] for row in own)
        if flips != figures[f"flips_{end}"]:
            raise StudyError(f"{where}: {flips} flipped case lines at the {end} end, but flips_{end} = "
                             f"{figures[f'flips_{end}']:g}")
        restored = [row["restore"] for row in own if row["restored"]]
        if restored and abs(max(restored) - figures[f"restore_pct_{end}"]) > 1e-3:
            raise StudyError(f"{where}: worst restored case line {max(restored):g}% at the {end} end, but "
                             f"restore_pct_{end} = {figures[f'restore_pct_{end}']:g}")
    return rows


def run_corner(prepared, corner, folder):
    """The four decks at one corner, one after another: rows and the seconds of each deck."""
    ends = list(prepared["window"])
    rows, seconds = [], {}
    for name, deck in prepared["decks"].items():
        where = Path(folder) / corner / name
        start = time.monotonic()
        try:
            run = ngspice.run(deck, [], corner, prepared["netlist"], where)
        except ngspice.SimError as error:
            raise StudyError(f"{where}: {error}") from None
        seconds[name] = time.monotonic() - start
        rows += [dict(row, corner=corner) for row in deck_rows(name, run.log, ends, where)]
    return rows, seconds


# summaries

def worst_restore(rows):
    """The row of the worst restore error over the restored cases (hold and the 1.0 ns onset)."""
    restored = [row for row in rows if row["restored"]]
    if not restored:
        raise StudyError("no restored case to take the worst restore error of")
    return max(restored, key=lambda row: row["restore"])


def worst_late(rows):
    late = [row for row in rows if not row["restored"]]
    return max(late, key=lambda row: row["restore"]) if late else None


def corner_flips(rows):
    """strike.flips at each corner: flips at the worse end."""
    found = {}
    for row in rows:
        found.setdefault(row["corner"], {}).setdefault(row["end"], 0)
        found[row["corner"]][row["end"]] += row["flip"]
    return {corner: max(ends.values()) for corner, ends in found.items()}


def flip_places(rows):
    """The corners (and ends, where there are two) at which each flipped case flipped, case by case."""
    both = len({row["end"] for row in rows}) > 1
    places = {}
    for row in rows:
        if row["flip"]:
            places.setdefault(row["case"], []).append(f"{row['corner']} {row['end']}" if both else row["corner"])
    return places


def summary(rows):
    if not rows:
        raise StudyError("no case rows to summarize")
    flips = corner_flips(rows)
    kept = [row for row in rows if row["restored"] and not row["flip"]]
    return {"worst": worst_restore(rows), "late": worst_late(rows), "flips": sum(flips.values()),
            "held": worst_restore(kept) if kept else None,
            "flip_corners": sorted((corner for corner, count in flips.items() if count),
                                   key=list(ngspice.CORNERS).index),
            "places": flip_places(rows)}


def end_text(window, end):
    """An end's name, where the attempt has two."""
    return f" ({end} end)" if len(window) > 1 else ""


def levels_text(window):
    return ", ".join(f"RF {levels['vpp']:g} V, RFB {levels['vnn']:g} V" + (f" ({end} end)" if len(window) > 1 else "")
                     for end, levels in window.items())


def places_text(places, limit=None):
    if not places:
        return "none"
    parts = [f"{case} at {', '.join(where)}" for case, where in places.items()]
    if limit is not None and len(parts) > limit:
        return "; ".join(parts[:limit]) + f"; and {len(parts) - limit} more cases (see the attempt's table)"
    return "; ".join(parts)


def attempt_table(attempt, prepared, rows, seconds, limit):
    """The lines of one attempt's table."""
    window = prepared["window"]
    result = summary(rows)
    worst, late = result["worst"], result["late"]
    lines = [f"Attempt {attempt.number}: {attempt.title}.", attempt.note,
             f"Refresh devices {attempt.devices}, W and L as in sizes/default.json. Levels: {levels_text(window)}.",
             f"Netlist {relative(prepared['netlist'])}, rendered by virsel.netlist from {relative(prepared['sizes'])}.",
             "The strike bench's four decks (hold, and 1.0, 0.5 and 0.2 ns before the read's wordline), the "
             "schematic, 20 fC. The restore error is taken over the hold and 1.0 ns cases, the flips over all 48."]
    if attempt.thin:
        pairs = ", ".join(f"{device} {volts:g} V" for end, levels in window.items()
                          for device, volts in refresh_pairs(levels).items())
        lines.append(f"Largest terminal pair of the thin-oxide refresh devices at these levels: {pairs} "
                     f"(limit {THIN_LIMIT:g} V, rails and levels only, strike excursions not counted).")
    if len(window) == 1:
        lines.append("The decks carry the bench's columns once, under the names of its low end, with that end's "
                     "levels replaced by the ones above.")
    lines += ["",
              f"worst restore error {worst['restore']:.2f}% at {worst['corner']}, {worst['case']}"
              f"{end_text(window, worst['end'])}, limit {limit:g}%: {'met' if worst['restore'] <= limit else 'missed'}",
              f"flips (strike.flips summed over corners) {result['flips']}"
              + (f", at {', '.join(result['flip_corners'])}" if result["flip_corners"] else ""),
              f"where: {places_text(result['places'])}"]
    kept = result["held"]
    if result["flips"] and kept:
        lines.append(f"worst restore error of the restored cases that held {kept['restore']:.2f}% at {kept['corner']}, "
                     f"{kept['case']}{end_text(window, kept['end'])}")
    if late:
        lines.append(f"worst restore error of the 0.5 and 0.2 ns onsets (study only) {late['restore']:.2f}% at "
                     f"{late['corner']}, {late['case']}{end_text(window, late['end'])}")
    lines += ["", f"{'corner':8} {'end':4} {'flips':>5} {'restore_pct':>11} {'restore_case':14} {'late_pct':>8} "
                  f"{'late_case':14} {'margin_mv':>9} {'seconds':>7}"]
    for corner in [corner for corner in ngspice.CORNERS if any(row["corner"] == corner for row in rows)]:
        for index, end in enumerate(window):
            own = [row for row in rows if row["corner"] == corner and row["end"] == end]
            top = worst_restore(own)
            last = worst_late(own)
            held = [row["margin"] for row in own if not row["flip"]]
            margin = f"{min(held):9.1f}" if held else f"{'none':>9}"
            spent = f"{sum(seconds[corner].values()):7.1f}" if index == 0 else f"{'':7}"
            lines.append(f"{corner:8} {end:4} {sum(row['flip'] for row in own):5d} {top['restore']:11.2f} "
                         f"{top['case']:14} {last['restore']:8.2f} {last['case']:14} {margin} {spent}")
    lines += ["margin_mv is the least margin of d over the cases that held, negative where d crossed VDD/2 and "
              "came back before the flip check, and seconds the corner's four decks run one after another.",
              "", "Each case over the corners:",
              f"{'case':14} {'end':4} {'restore_pct':>11} {'corner':8} {'flips':>5}"]
    for end in window:
        for case in strike.main_cases():
            own = [row for row in rows if row["case"] == case.name and row["end"] == end]
            top = max(own, key=lambda row: row["restore"])
            lines.append(f"{case.name:14} {end:4} {top['restore']:11.2f} {top['corner']:8} "
                         f"{sum(row['flip'] for row in own):5d}")
    lines.append("restore_pct is the case's worst over the corners, at the corner named, and flips the corners at "
                 "which it flipped.")
    return lines


def summary_table(results, limit):
    """The lines of the table of every attempt."""
    lines = ["The strike bench's restore cases on the schematic for each attempt at the refresh, at every corner "
             "run. The restore error is the worst over the hold and 1.0 ns cases, and the flips are strike.flips "
             "(the worse end's flips over all 48 cases) summed over the corners.", "",
             f"{'attempt':7} {'restore_pct':>11} {'corner':8} {'case':14} {'end':4} {'flips':>5} {'held_pct':>8}  levels"]
    for attempt, rows in results:
        result = summary(rows)
        worst, kept = result["worst"], result["held"]
        end = worst["end"] if len(attempt.window) > 1 else "-"
        held = f"{kept['restore']:8.2f}" if kept else f"{'none':>8}"
        lines.append(f"{attempt.number:7d} {worst['restore']:11.2f} {worst['corner']:8} {worst['case']:14} "
                     f"{end:4} {result['flips']:5d} {held}  {levels_text(attempt.window)}")
    lines.append("held_pct is the worst restore error of the restored cases that did not flip, at any corner.")
    lines.append("")
    for attempt, rows in results:
        result = summary(rows)
        verdict = "meets" if result["worst"]["restore"] <= limit else "misses"
        lines.append(f"Attempt {attempt.number}, {attempt.title} ({attempt.devices}), {verdict} the {limit:g}% of "
                     f"row 2. {attempt.note}")
        lines.append(f"  flips: {places_text(result['places'], limit=6)}")
    return lines


# levels sweep

def sweep_points(vnn=SWEEP_VNN, vpp=SWEEP_VPP):
    """(sweep, VPP, VNN) of every point: VNN at the low end's VPP, then VPP at its VNN."""
    low = strike.WINDOW["low"]
    return [("vnn", low["vpp"], level) for level in vnn] + [("vpp", level, low["vnn"]) for level in vpp]


def least_level(points, limit, deeper):
    """The weakest level of a sweep at which the worst restore error is still within limit, where
    every stronger level of the sweep also holds it. points are (level, restore_pct) pairs; the
    stronger level is the more negative when deeper, else the higher. Returns that level (None when
    the strongest level fails) and the weaker levels that met the limit below a stronger one that
    missed it."""
    if not points:
        raise StudyError("a sweep needs at least one level")
    levels = [level for level, _ in points]
    if len(set(levels)) != len(levels):
        raise StudyError("a level is listed twice in the sweep")
    ordered = sorted(points, key=lambda point: -point[0] if deeper else point[0], reverse=True)
    least = None
    for index, (level, restore) in enumerate(ordered):
        if restore > limit:
            break
        least = level
    else:
        index = len(ordered)
    stray = [level for level, restore in ordered[index:] if restore <= limit]
    return least, stray


def levels_table(corner, points, results, seconds, limit):
    """The lines of the sweep's table; results maps each point to its rows."""
    lines = [f"Attempt 3 (thick-oxide M5 and M8, sizes/default.json) at {corner} on the schematic, the strike "
             "bench's four decks at one pair of levels each, 20 fC. The restore error is the worst over the hold "
             "and 1.0 ns cases, and the flips are over all 48. The decks carry the bench's columns once, under the "
             "names of its low end, with that end's levels replaced by the point's.", "",
             f"{'sweep':5} {'vpp_v':>5} {'vnn_v':>5} {'restore_pct':>11} {'case':14} {'flips':>5} {'late_pct':>8} "
             f"{'seconds':>7}"]
    for point in points:
        rows = results[point]
        worst, late = worst_restore(rows), worst_late(rows)
        flips = sum(row["flip"] for row in rows)
        lines.append(f"{point[0]:5} {point[1]:5.2f} {point[2]:5.2f} {worst['restore']:11.2f} {worst['case']:14} "
                     f"{flips:5d} {late['restore']:8.2f} {sum(seconds[point].values()):7.1f}")
    lines.append("")
    for sweep, deeper, index, other, other_name in (("vnn", True, 2, 1, "VPP"), ("vpp", False, 1, 2, "VNN")):
        own = [point for point in points if point[0] == sweep]
        if not own:
            continue
        name = sweep.upper()
        fixed = own[0][other]
        word = "least-deep" if deeper else "least"
        least, stray = least_level([(point[index], worst_restore(results[point])["restore"]) for point in own],
                                   limit, deeper)
        if least is None:
            lines.append(f"{name} with {other_name} at {fixed:g} V: no level of the sweep keeps the restore error "
                         f"within {limit:g}%.")
        else:
            point = next(point for point in own if point[index] == least)
            flips = sum(row["flip"] for row in results[point])
            lines.append(f"{name} with {other_name} at {fixed:g} V: the {word} level that keeps the restore error "
                         f"within {limit:g}% is {least:g} V ({worst_restore(results[point])['restore']:.2f}%, "
                         f"{flips} {'flip' if flips == 1 else 'flips'} there).")
        if stray:
            lines.append(f"  Out of order: {', '.join(f'{level:g} V' for level in stray)} also held, "
                         "beyond a level that did not.")
        # row 1 as well, for the study only: a point scores 0 where it holds both rows
        scores = [(point[index], float(worst_restore(results[point])["restore"] > limit
                                       or any(row["flip"] for row in results[point]))) for point in own]
        both, _ = least_level(scores, 0.0, deeper)
        text = f"{both:g} V" if both is not None else "no level of the sweep"
        lines.append(f"  The {word} level that also keeps every case from flipping is {text}.")
    return lines


# command

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def run_attempts(corners, folder, workers):
    """Every attempt at every corner, at most workers ngspice at a time."""
    prepared = {attempt.number: prepare(attempt, Path(folder) / f"attempt{attempt.number}") for attempt in ATTEMPTS}
    jobs = [(attempt, corner) for attempt in ATTEMPTS for corner in corners]

    def one(job):
        attempt, corner = job
        return run_corner(prepared[attempt.number], corner, Path(folder) / f"attempt{attempt.number}")

    done = pool_map(one, jobs, workers)
    results = {}
    for (attempt, corner), (rows, seconds) in zip(jobs, done):
        entry = results.setdefault(attempt.number, {"rows": [], "seconds": {}})
        entry["rows"] += rows
        entry["seconds"][corner] = seconds
    return prepared, results


def run_levels(corner, folder, workers, points=None):
    points = points or sweep_points()
    attempt = ATTEMPTS[2]
    prepared = {point: prepare(attempt, Path(folder) / f"{point[0]}_{point[1]:g}_{point[2]:g}",
                               {"low": {"vpp": point[1], "vnn": point[2]}}) for point in points}

    def one(point):
        return run_corner(prepared[point], corner, Path(folder) / f"{point[0]}_{point[1]:g}_{point[2]:g}")

    done = pool_map(one, points, workers)
    return ({point: rows for point, (rows, _) in zip(points, done)},
            {point: seconds for point, (_, seconds) in zip(points, done)})


def write_table(path, command, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"Generated by `{command}`."] + lines) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m virsel.refresh_study",
                                     description="Run the refresh study's attempts or its levels sweep.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--corners", default="all", help="attempts: corner names or groups, comma separated")
    parser.add_argument("--corner", default=SWEEP_CORNER, help="levels: the corner of the sweep")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--folder", help=f"run folder (default {relative(FOLDER)}/COMMAND)")
    args = parser.parse_args(argv)
    command = "python -m virsel.refresh_study " + " ".join(shlex.quote(word) for word in argv)

    try:
        if args.workers < 1:
            raise StudyError(f"--workers must be at least 1, not {args.workers}")
        corners = strikerun.parse_corners(args.corners)
        if not corners:
            raise StudyError("no corner to run")
        if args.corner not in ngspice.CORNERS:
            raise StudyError(f"unknown corner {args.corner!r}; the corners are {', '.join(ngspice.CORNERS)}")
        out = Path(args.out)
        if out.exists() and not out.is_dir():
            raise StudyError(f"--out {out} is a file; give the folder for the tables")
        limit = row_limit("restore_error")
        for attempt in ATTEMPTS:
            if attempt.thin:
                check_thin_levels(attempt.window)
        ngspice.kit_root()
    except (StudyError, strike.StrikeError, ngspice.SimError) as error:
        print(f"virsel.refresh_study: error: {error}", file=sys.stderr)
        return 2

    folder = Path(args.folder or FOLDER / args.command)
    start = time.monotonic()
    try:
        if args.command == "attempts":
            prepared, results = run_attempts(corners, folder, args.workers)
            wall = time.monotonic() - start
            tail = f"Ran in {wall:.0f} s with {args.workers} ngspice at a time."
            written = []
            for attempt in ATTEMPTS:
                entry = results[attempt.number]
                lines = attempt_table(attempt, prepared[attempt.number], entry["rows"], entry["seconds"], limit)
                spent = sum(sum(seconds.values()) for seconds in entry["seconds"].values())
                lines.append(f"The attempt's decks took {spent:.0f} s of ngspice in all. " + tail)
                written.append(write_table(out / f"refresh_attempt{attempt.number}.txt", command, lines))
            lines = summary_table([(attempt, results[attempt.number]["rows"]) for attempt in ATTEMPTS], limit)
            written.append(write_table(out / "refresh_attempts.txt", command, lines + ["", tail]))
        else:
            points = sweep_points()
            results, seconds = run_levels(args.corner, folder, args.workers, points)
            wall = time.monotonic() - start
            lines = levels_table(args.corner, points, results, seconds, limit)
            lines.append(f"Ran in {wall:.0f} s with {args.workers} ngspice at a time.")
            written = [write_table(out / f"refresh_levels_{args.corner}.txt", command, lines)]
    except (StudyError, ngspice.SimError, benches.BenchError, strike.StrikeError, sizing.SizeError, kit.KitError,
            OSError) as error:
        print(f"virsel.refresh_study: error: {error}", file=sys.stderr)
        return 1
    print(f"virsel.refresh_study: {args.command} wrote {', '.join(str(path) for path in written)} in "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
