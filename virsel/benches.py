"""Testbench decks of the cells, rendered from the Jinja2 templates."""

import re
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import kit
from . import sizes as sizing
from . import strike
from .netlist import environment

ROWS = 16

# stimulus edges (ns)
EDGE = 0.05
ASSERT_EDGE = 0.1
# release edges are slow, because a fast one kicks a1 of unaccessed cells past 1.5 V across M3
RELEASE_EDGE = 0.5

# cycle timing from the cycle's start (ns)
WL_RISE = 0.35
LEAD = 0.3
HOLD = 0.2
WRITE_WINDOW = 0.65
AFTER_WRITE = 0.7
AFTER_WRITE_WL = 0.25
RELEASE_AFTER_FALL = 0.2
READ_WIDTH = 1.2
PRECHARGE_BACK = 0.1
CYCLE = 2.8

# data checks (ns after the wordline's fall)
WRITE_CHECK = 2.0
READ_CHECK = 1.0
READ_SAMPLE = 1.0

# run past the last check, which the buffers delay by about 0.1 ns (ns)
TAIL = 0.5

# strike bench (ns): wordline buffer delay at tt, flip check after the wordline's fall, and the
# time after a hold strike at which its two transients are compared
WL_DELAY = 0.093
FLIP_CHECK = 3.0
HOLD_COMPARE = 1.5

# strike bench: largest step once the hold strikes have ended (ns)
HOLD_TMAX = 1.0

# strike bench: a1 and a2 move fast as the measured wordline rises, so the solver steps through
# that edge at this spacing, from the edge's start at the buffer input until it is up at the cell (ns)
RISE_SPACING = 0.01
RISE_WINDOW = (-0.025, 0.2)

# strikex bench (ns): a periodic refresh's 50% rise from the start of its cycle, and how long RF
# and RFB stay at their levels before the release edge (the PERIODIC strobe's width, at least
# 0.4 ns by the plan); WCT's buffer delays at tt, rising and falling, as WL_DELAY is the
# wordline's (measured in the strikex decks' stim_ figures at tt)
PERIODIC_AT = 1.2
# WCT falls this long after the start of a write cycle (ns)
WCT_FALL = 0.1
PERIODIC_HOLD = 0.5
WCT_DELAY = 0.108
WCT_FALL_DELAY = 0.117


# kit device diffusion length at ng=1 (z1 of sg13_lv_nmos and sg13_lv_pmos, um)
DIFFUSION = 0.34


# figures that each bench prints
FIGURES = {
    "write": ["t_write0_ps", "t_write1_ps",
              "stim_lead_ps", "stim_hold_ps", "stim_after_write_ps", "stim_after_write_wl_ps",
              "stim_release_after_fall_ps", "unaccessed_errors"],
    "halfselect": ["errors", "float_errors", "rise0_v", "drop1_v", "unaccessed_errors"],
    "read": ["swing_mv", "errors", "disturb_v", "stim_lead_ps", "stim_hold_ps", "unaccessed_errors"],
    "strike": ["flips", "flips_low", "flips_high", "restore_pct", "restore_pct_low", "restore_pct_high",
               "restore_pct_late", "excursion_v", "excursion_ns", "charge_error_pct", "hold_compare_mv", "margin_mv",
               "stim_onset_1p0_ps", "stim_onset_0p5_ps", "stim_onset_0p2_ps", "stim_hold_after_ns",
               "stim_lead_ps", "stim_hold_ps"],
    "strike6t": ["flips", "flips_hold", "flips_read", "charge_error_pct", "margin_mv", "held_cases", "unstruck_flips",
                 "unstruck_margin_mv", "stim_onset_1p0_ps", "stim_onset_0p5_ps", "stim_onset_0p2_ps",
                 "stim_hold_after_ns", "stim_hold_before_ns"],
}
# the strikex bench: flips of each review set at the worse window end and at each end, the least
# margin of each set, the restore error after a write, and the onsets against their events
FIGURES["strikex"] = (
    [f"flips_{name}" for name in strike.SETS]
    + [f"flips_{name}_{end}" for name in strike.SETS for end in strike.WINDOW]
    + ["restore_pct_after_write", "restore_pct_late", "excursion_v", "excursion_ns", "charge_error_pct", "margin_mv"]
    + [f"margin_{name}_mv" for name in strike.SETS]
    + [f"stim_{strike.onset_label(name, event, lead)}_ps" for name, onsets in strike.SETS.items()
       for event, lead in onsets])


class BenchError(Exception):
    pass


@dataclass
class Column:
    name: str
    others: int
    roles: list = field(default_factory=list)
    # a reduced column keeps only the access devices of rows 1 to 15 and their gates on RF, RFB and WCT
    full: bool = True

    @property
    def start(self):
        """Row 0 starts from the opposite of its first write, so that write changes the data."""
        first = self.roles[0]
        if first not in ("write0", "write1"):
            raise BenchError(f"column {self.name} must begin with a write, not {first}")
        return 1 if first == "write0" else 0


@dataclass
class Cycle:
    kind: str
    start: float
    row: int = 0

    @property
    def wl_rise(self):
        return self.start + WL_RISE

    @property
    def wct_rise(self):
        return self.wl_rise + WRITE_WINDOW

    @property
    def after_write(self):
        return self.wct_rise + AFTER_WRITE

    @property
    def wl_fall(self):
        if self.kind == "write":
            return self.after_write + ASSERT_EDGE + AFTER_WRITE_WL
        return self.wl_rise + READ_WIDTH

    @property
    def periodic_rise(self):
        """A periodic refresh's 50% rise, in a cycle of kind periodic (no wordline)."""
        return self.start + PERIODIC_AT

    @property
    def end(self):
        return self.start + CYCLE


class Waveform:
    """Piecewise-linear stimulus built from level changes, each centred on its time."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def move(self, time, level, edge=EDGE):
        if level == self.level:
            return
        start = time - edge / 2
        if start <= self.points[-1][0]:
            raise BenchError(f"stimulus edge at {time:.3f} ns overlaps the one before it")
        self.points.append((start, self.level))
        self.points.append((time + edge / 2, level))
        self.level = level

    def spice(self):
        return " ".join(f"{kit.spice_ns(time)}n {level}" for time, level in self.points)


def write_bench(measured=("w0", "w1")):
    """Two written columns and four half-selected ones on the same row. The columns that the deck
    measures are full, the others reduced, so that row 0's wordline always carries six cells."""
    columns = [
        Column("w0", others=1, roles=["write1", "read", "write0"]),
        Column("w1", others=0, roles=["write0", "read", "write1"]),
        Column("h0", others=1, roles=["write0", "read", "half"]),
        Column("h1", others=0, roles=["write1", "read", "half"]),
        Column("f0", others=1, roles=["write0", "read", "float"]),
        Column("f1", others=0, roles=["write1", "read", "float"]),
    ]
    unknown = sorted(set(measured) - {column.name for column in columns})
    if unknown:
        raise BenchError(f"the write bench has no column {', '.join(unknown)}")
    for column in columns:
        column.full = column.name in measured
    cycles = sequence(["write", "read", "write"])
    return {"columns": columns, "cycles": cycles, "measured": cycles[2],
            "stop": cycles[2].wl_fall + WRITE_CHECK + TAIL}


def read_bench():
    columns = [
        Column("r0", others=1, roles=["write0", "read", "read"]),
        Column("r1", others=0, roles=["write1", "read", "read"]),
    ]
    cycles = sequence(["write", "read", "read"])
    return {"columns": columns, "cycles": cycles, "measured": cycles[1:],
            "stop": cycles[2].wl_fall + READ_CHECK + TAIL}


@dataclass
class StrikeColumn:
    name: str
    case: strike.Case
    end: str
    group: str
    t0: float

    @property
    def start(self):
        """The struck cell starts from the opposite of its write."""
        return 1 - self.case.state

    @property
    def others(self):
        return 1 - self.case.state

    @property
    def roles(self):
        return [f"write{self.case.state}", "read", "read"]


def strike_bench(cases=None, ends=tuple(strike.WINDOW), full=False):
    """Columns struck in one run: each is written, sees a read of another row, and is read.

    The read group is struck just before its own read, the hold group 5 ns after the other
    row's refresh and read a full t_ref later. Each column has one case at one window end."""
    cases = strike.main_cases() if cases is None else list(cases)
    if not cases:
        raise BenchError("a strike bench needs at least one case")
    for end in ends:
        if end not in strike.WINDOW:
            raise BenchError(f"no window end {end!r}; the ends are {', '.join(strike.WINDOW)}")
    if len(set(cases)) != len(cases):
        raise BenchError("a strike case is listed twice")

    read_cycles = sequence(["write", "read", "read"])
    read_cycles[1].row = 1
    refresh_release = read_cycles[1].wl_rise + HOLD + RELEASE_EDGE / 2
    hold_t0 = refresh_release + strike.HOLD_AFTER_REFRESH
    # the hold read's refresh starts a full t_ref after the strike
    hold_read = hold_t0 + strike.T_REF - (WL_RISE - LEAD)
    hold_cycles = sequence(["write", "read"])
    hold_cycles[1].row = 1
    hold_cycles.append(Cycle("read", hold_read))

    groups = {"read": {"cycles": read_cycles, "columns": []}, "hold": {"cycles": hold_cycles, "columns": []}}
    for end in ends:
        for case in cases:
            group = strike_group(case)
            if group == "hold":
                t0 = hold_t0
            else:
                t0 = read_cycles[2].wl_rise + WL_DELAY - case.onset
            index = sum(len(g["columns"]) for g in groups.values())
            groups[group]["columns"].append(StrikeColumn(f"c{index}", case, end, group, round(t0, 4)))
    groups = {name: group for name, group in groups.items() if group["columns"]}

    stops = {}
    for name, group in groups.items():
        measured = group["cycles"][2]
        group["measured"] = measured
        group["stop"] = measured.wl_fall + FLIP_CHECK + TAIL
        group["next_refresh"] = measured.wl_rise - LEAD
        stops[name] = group["stop"]
    first_stop = stops.get("read", 0.0)
    if "hold" in groups:
        groups["hold"]["compare"] = hold_t0 + HOLD_COMPARE
        first_stop = max(first_stop, hold_t0 + HOLD_COMPARE + TAIL)
    return {"groups": groups, "ends": list(ends), "full": full, "first_stop": first_stop,
            "hold_t0": hold_t0, "hold_after": hold_t0 - refresh_release}


@dataclass
class ReviewColumn:
    """A column of the strikex bench: one review case at one window end, struck at t0, and the
    cases that differ from it only by a PERIODIC inside the write (aliases), which the PWL refresh
    lines can't show, so the column decides them as well."""
    name: str
    case: strike.ReviewCase
    end: str
    group: str
    t0: float
    roles: list
    aliases: list = field(default_factory=list)

    @property
    def start(self):
        """The struck cell starts from the opposite of its first write."""
        return 1 - int(self.roles[0][-1])

    @property
    def others(self):
        return 1 - self.case.state


def review_sequence(name):
    """Cycles of a review set, and each column's roles in them, from the stored state s.

    Every set starts as the second review asked: a write that changes the data and one access, here a
    read of row 1, so the struck cell carries the release kick of a refresh with its loop open. The
    third cycle is the one the set strikes around, and the fourth reads the struck cell (row 0),
    whose wordline the flip check and the restore error follow."""
    if name == "near_refresh":
        cycles = sequence(["write", "read", "periodic", "read"])
        roles = lambda s: [f"write{s}", "read", "periodic", "read"]
    elif name == "after_write":
        # the struck cell is written across its data twice, so the write it is struck around
        # changes the data of a cell that an earlier write and an access left in the array's state
        cycles = sequence(["write", "read", "write", "read"])
        roles = lambda s: [f"write{1 - s}", "read", f"write{s}", "read"]
    elif name == "write_column":
        # row 1 of the same column is written with the opposite data; row 0 is unaccessed
        cycles = sequence(["write", "read", "write", "read"])
        cycles[2].row = 1
        roles = lambda s: [f"write{s}", "read", f"write{1 - s}", "read"]
    elif name == "write_row":
        # another column is written on row 0, so this one is half-selected with its bitline floating
        cycles = sequence(["write", "read", "write", "read"])
        roles = lambda s: [f"write{s}", "read", "float", "read"]
    else:
        raise BenchError(f"no review set {name!r}; the sets are {', '.join(strike.SETS)}")
    cycles[1].row = 1
    return cycles, roles


def review_event(name, event, cycles):
    """When an event of a review set reaches the struck cell (ns), from the stimulus and the
    buffers' delays at tt."""
    cycle = cycles[2]
    times = {
        ("near_refresh", "periodic"): lambda: cycle.periodic_rise,
        ("after_write", "wct_rise"): lambda: cycle.wct_rise + WCT_DELAY,
        ("after_write", "post_refresh"): lambda: cycle.after_write,
        ("after_write", "wl_fall"): lambda: cycle.wl_fall + WL_DELAY,
        ("after_write", "read"): lambda: cycles[3].wl_rise + WL_DELAY,
        ("write_column", "wct_fall"): lambda: cycle.start + WCT_FALL + WCT_FALL_DELAY,
        ("write_column", "write_wl"): lambda: cycle.wl_rise + WL_DELAY,
        ("write_row", "write_wl"): lambda: cycle.wl_rise + WL_DELAY,
    }
    if (name, event) not in times:
        raise BenchError(f"the {name} set's sequence has no event {event!r}")
    return times[(name, event)]()


def strikex_bench(name, cases=None, ends=tuple(strike.WINDOW)):
    """Columns of one review set struck in one run, each case at each window end."""
    cases = strike.review_cases([name]) if cases is None else list(cases)
    if not cases:
        raise BenchError("a strikex deck needs at least one case")
    if len(set(cases)) != len(cases):
        raise BenchError("a strike case is listed twice")
    for end in ends:
        if end not in strike.WINDOW:
            raise BenchError(f"no window end {end!r}; the ends are {', '.join(strike.WINDOW)}")
    others = sorted({case.set for case in cases if case.set != name})
    if others:
        raise BenchError(f"the {name} deck can't hold cases of {', '.join(others)}")
    cycles, roles = review_sequence(name)
    # the PWL refresh lines follow the generator's contract, so a PERIODIC inside the write leaves
    # them as they are, and a case with one is decided by the column of its twin without
    twins = {dataclasses.replace(case, periodic=False): case for case in cases if case.periodic}
    columns = []
    for end in ends:
        for case in cases:
            if case.periodic and dataclasses.replace(case, periodic=False) in cases:
                continue
            t0 = review_event(name, case.event, cycles) - case.lead
            aliases = [twins[case]] if not case.periodic and case in twins else []
            columns.append(ReviewColumn(f"c{len(columns)}", case, end, name, round(t0, 4), roles(case.state), aliases))
    measured = cycles[3]
    group = {"cycles": cycles, "columns": columns, "measured": measured,
             "stop": measured.wl_fall + FLIP_CHECK + TAIL, "events": sorted({case.event for case in cases})}
    return {"groups": {name: group}, "ends": list(ends), "first_stop": group["stop"]}


def strike_marks(rises=(), strikes=(), edges=(), spacing=0.05, fine=()):
    """Breakpoints so that the solver steps through the rise of each strike in rises, the rise
    and fall of each in strikes, every stimulus edge in edges (start and end, ns), and each
    window in fine at RISE_SPACING."""
    rise = (0.0, 0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.12, 0.16)
    fall = (0.22, 0.3, 0.4, 0.52, 0.66, 0.82, 1.0, 1.2, 1.5)
    marks = {round(time + offset, 4) for time in rises for offset in rise}
    marks |= {round(time + offset, 4) for time in strikes for offset in rise + fall}
    for windows, step_size in ((edges, spacing), (fine, RISE_SPACING)):
        for start, end in windows:
            steps = max(1, round((end - start) / step_size))
            marks |= {round(start + (end - start) * step / steps, 4) for step in range(steps + 1)}
    points = [(0.0, 0)]
    for time in sorted(marks):
        if time > points[-1][0]:
            points.append((time, 1 - points[-1][1]))
    return " ".join(f"{kit.spice_ns(time)}n {level}m" if level else f"{kit.spice_ns(time)}n 0" for time, level in points)


def edges(waves):
    """Start and end of every ramp of the given waveforms."""
    found = set()
    for wave in waves:
        for (start, before), (end, after) in zip(wave.points, wave.points[1:]):
            if before != after:
                found.add((round(start, 4), round(end, 4)))
    return sorted(found)


def access_load(sizes_path="sizes/default.json", names=("M1", "M2")):
    """Widths and diffusion of M1 and M2, the part of a cell that loads the bitline (and of M11,
    the part that loads WCT, where asked)."""
    devices = sizing.load(sizes_path)
    load = {}
    for name in names:
        device = devices[name]
        if device["fingers"] != 1:
            raise BenchError(f"the access load assumes one finger for {name}")
        load[name] = {"type": device["type"], "w": device["w"], "l": device["l"]}
    return load


# gates that a reduced column's untouched rows put on its column lines (rows 1 to 15) and on the
# wordlines of row 1 (row 1 only), with their channel ends on db of those rows, as cells that hold
# their data leave a1 and a2 there
COLUMN_GATES = {"rf": "M8", "rfb": "M5", "wct": "M11"}
ROW_GATES = {"wl": "M7", "wlb": "M6"}


@dataclass(frozen=True)
class GateLoad:
    device: str
    gate: str
    channel: str
    body: str
    rows: int


def gate_loads(columns, nets, rows=ROWS):
    """One load for each gate, net and db level, with the number of reduced columns that share it.

    columns are (name, others) pairs, others being the data of rows 1 to 15; nets maps a column to
    the net of each of its lines (rf, rfb, wct, and wl and wlb for the wordlines of row 1)."""
    found = {}
    for name, others in columns:
        db = "0" if others == 1 else "vdd"
        for line, net in nets[name].items():
            if line in COLUMN_GATES:
                device, count = COLUMN_GATES[line], rows - 1
            elif line in ROW_GATES:
                device, count = ROW_GATES[line], 1
            else:
                raise BenchError(f"no gate load for the {line} line of column {name}")
            channel = "0" if device == "M11" else db
            body = "vdd" if device in ("M5", "M6") else "0"
            key = GateLoad(device, net, channel, body, count)
            found[key] = found.get(key, 0) + 1
    return sorted(found.items(), key=lambda item: (item[0].gate, item[0].device, item[0].channel))


GATE_DEVICES = ("M1", "M2", "M5", "M6", "M7", "M8", "M11")


def render_strike(cases=None, ends=tuple(strike.WINDOW), full=False, sizes_path="sizes/default.json",
                  tmax=0.02, hold_tmax=HOLD_TMAX, note=None, plan=None):
    """The strike deck of the cases, or of a plan from strike_bench whose strike times a study has moved."""
    plan = strike_bench(cases, ends, full) if plan is None else plan
    sources = {}

    def source(kind, wave):
        """One PWL source for each distinct waveform."""
        text = wave.spice()
        key = (kind, text)
        if key not in sources:
            sources[key] = f"{kind}{len(sources)}"
        return sources[key]

    hold_waves = []
    for group_name, group in plan["groups"].items():
        group["rows"] = {}
        group["lines"] = {}
        for end in plan["ends"]:
            columns = [column for column in group["columns"] if column.end == end]
            if not columns:
                continue
            wordlines, lines = stimuli(columns, group["cycles"],
                                       vpp="{vpp_" + end + "}", vnn="{vnn_" + end + "}")
            for row, wave in wordlines.items():
                group["rows"][row] = wave
            for column in columns:
                group["lines"][column.name] = {kind: source(kind, wave) for kind, wave in lines[column.name].items()}
            if group_name == "hold":
                hold_waves += list(wordlines.values()) + [wave for line in lines.values() for wave in line.values()]
        group["wct"] = sorted({group["lines"][column.name]["wct"] for column in group["columns"]})
        if len(group["wct"]) != 1:
            raise BenchError(f"the columns of the {group_name} group need one WCT waveform")
        group["loads"] = [] if full else strike_gate_loads(group, group_name)

    waves = {name: text for (kind, text), name in sources.items()}
    times = {name: [column.t0 for column in group["columns"]] for name, group in plan["groups"].items()}
    rises = {name: [(group["measured"].wl_rise + RISE_WINDOW[0], group["measured"].wl_rise + RISE_WINDOW[1])]
             for name, group in plan["groups"].items()}
    marks = {"read": strike_marks(rises=times.get("read", []), fine=rises.get("read", [])),
             "hold": strike_marks(strikes=times.get("hold", []), edges=edges(hold_waves), fine=rises.get("hold", []))}
    template = environment().get_template("strike.sp.j2")
    return template.render(rows=ROWS, waves=waves, marks=marks, load=access_load(sizes_path, GATE_DEVICES),
                           diffusion=DIFFUSION, window=strike.WINDOW, flip_check=FLIP_CHECK,
                           tmax=tmax, hold_tmax=hold_tmax, t_ref=strike.T_REF, note=note, **plan)


def render_strikex(name, cases=None, ends=tuple(strike.WINDOW), sizes_path="sizes/default.json", tmax=0.02,
                   note=None, plan=None):
    """The strikex deck of one review set, its columns reduced as in the strike bench, or of a plan
    from strikex_bench whose strike times a study has moved."""
    plan = strikex_bench(name, cases, ends) if plan is None else plan
    group = plan["groups"][name]
    sources = {}
    group["rows"] = {}
    group["lines"] = {}
    for end in plan["ends"]:
        columns = [column for column in group["columns"] if column.end == end]
        wordlines, lines = stimuli(columns, group["cycles"], vpp="{vpp_" + end + "}", vnn="{vnn_" + end + "}")
        for row, wave in wordlines.items():
            group["rows"][row] = wave
        for column in columns:
            group["lines"][column.name] = {}
            for kind, wave in lines[column.name].items():
                key = (kind, wave.spice())
                sources.setdefault(key, f"{kind}{len(sources)}")
                group["lines"][column.name][kind] = sources[key]
    # every column has a row 1 with a wordline of its own, accessed or not
    group["rows"].setdefault(1, Waveform(0))
    group["wct"] = sorted({group["lines"][column.name]["wct"] for column in group["columns"]})
    if len(group["wct"]) != 1:
        raise BenchError(f"the columns of the {name} set need one WCT waveform")
    group["loads"] = strike_gate_loads(group, name)
    waves = {source: text for (kind, text), source in sources.items()}
    measured = group["measured"]
    marks = strike_marks(rises=sorted({column.t0 for column in group["columns"]}),
                         fine=[(measured.wl_rise + RISE_WINDOW[0], measured.wl_rise + RISE_WINDOW[1])])
    template = environment().get_template("strikex.sp.j2")
    return with_saves(template.render(name=name, group=group, rows=ROWS, waves=waves, marks=marks,
                                      load=access_load(sizes_path, GATE_DEVICES), diffusion=DIFFUSION,
                                      window=strike.WINDOW,
                                      flip_check=FLIP_CHECK, tmax=tmax, note=note, **plan))


def strike_gate_loads(group, group_name):
    """Gate loads of a strike group's reduced columns, on its refresh lines, WCT and row 1."""
    columns = [(column.name, column.others) for column in group["columns"]]
    nets = {column.name: {"rf": group["lines"][column.name]["rf"], "rfb": group["lines"][column.name]["rfb"],
                          "wct": f"wct_{group_name}", "wl": f"wl1_{group_name}", "wlb": f"wlb1_{group_name}"}
            for column in group["columns"]}
    return gate_loads(columns, nets)


def sequence(kinds, first=0.2):
    cycles = []
    start = first
    for kind in kinds:
        cycle = Cycle(kind, start)
        cycles.append(cycle)
        start = cycle.end
    return cycles


def stimuli(columns, cycles, vdd="{vdd}", vpp="{vpp}", vnn="{vnn}"):
    """Row and column stimuli for a list of cycles, one role per column and cycle."""
    wordlines = {cycle.row: Waveform(0) for cycle in cycles}
    lines = {}
    for column in columns:
        if len(column.roles) != len(cycles):
            raise BenchError(f"column {column.name} has {len(column.roles)} roles for {len(cycles)} cycles")
        lines[column.name] = {
            "wct": Waveform(vdd), "preb": Waveform(0), "wd0": Waveform(0), "wd1b": Waveform(vdd),
            "rf": Waveform(0), "rfb": Waveform(vdd),
        }

    for index, cycle in enumerate(cycles):
        kinds = {column.roles[index] for column in columns}
        if cycle.kind == "read" and kinds != {"read"}:
            raise BenchError(f"cycle {index} is a read, so every column must read")
        if cycle.kind == "periodic":
            # a periodic refresh of every column, with no wordline: RF and RFB held for the strobe's
            # width and released on its falling edge with the slow release edge
            if kinds != {"periodic"}:
                raise BenchError(f"cycle {index} is a periodic refresh, so every column must take it")
            for column in columns:
                wave = lines[column.name]
                wave["rf"].move(cycle.periodic_rise, vpp, ASSERT_EDGE)
                wave["rfb"].move(cycle.periodic_rise, vnn, ASSERT_EDGE)
                release = cycle.periodic_rise + ASSERT_EDGE / 2 + PERIODIC_HOLD + RELEASE_EDGE / 2
                wave["rf"].move(release, 0, RELEASE_EDGE)
                wave["rfb"].move(release, vdd, RELEASE_EDGE)
            continue
        if "periodic" in kinds:
            raise BenchError(f"cycle {index} is a {cycle.kind}, not a periodic refresh")

        wordlines[cycle.row].move(cycle.wl_rise, vdd)
        wordlines[cycle.row].move(cycle.wl_fall, 0)
        for column in columns:
            role = column.roles[index]
            wave = lines[column.name]
            if role not in ("write0", "write1", "read", "half", "float"):
                raise BenchError(f"unknown role {role} of column {column.name}")

            # refresh before the wordline, released once it is up
            if role in ("read", "half", "float"):
                wave["rf"].move(cycle.wl_rise - LEAD, vpp, ASSERT_EDGE)
                wave["rfb"].move(cycle.wl_rise - LEAD, vnn, ASSERT_EDGE)
                release = cycle.wl_rise + HOLD + RELEASE_EDGE / 2
                wave["rf"].move(release, 0, RELEASE_EDGE)
                wave["rfb"].move(release, vdd, RELEASE_EDGE)

            # bitline floats for a read and for a half-selected column of a write; a held
            # bitline (role half) is the read-stability margin of the own row halfselect_errors
            if role in ("read", "float"):
                wave["preb"].move(cycle.wl_rise - 0.1, vdd)
                wave["preb"].move(cycle.wl_fall + PRECHARGE_BACK, 0)

            # selected column of a write: no refresh while WCT is low, one after it
            if role in ("write0", "write1"):
                driver = "wd0" if role == "write0" else "wd1b"
                on = vdd if role == "write0" else 0
                off = 0 if role == "write0" else vdd
                wave["preb"].move(cycle.start + 0.05, vdd)
                wave["wct"].move(cycle.start + WCT_FALL, 0)
                wave[driver].move(cycle.start + 0.15, on)
                wave["wct"].move(cycle.wct_rise, vdd)
                wave[driver].move(cycle.wct_rise, off)
                wave["rf"].move(cycle.after_write, vpp, ASSERT_EDGE)
                wave["rfb"].move(cycle.after_write, vnn, ASSERT_EDGE)
                release = cycle.wl_fall + RELEASE_AFTER_FALL + RELEASE_EDGE / 2
                wave["rf"].move(release, 0, RELEASE_EDGE)
                wave["rfb"].move(release, vdd, RELEASE_EDGE)
                wave["preb"].move(cycle.wl_fall + PRECHARGE_BACK, 0)

    return wordlines, lines


SAVE_PER_LINE = 20
CONTROL_START = ".control\nset num_threads=1\n"


def with_saves(text):
    """The deck with a save of exactly the voltages and currents that its control block reads.

    ngspice otherwise keeps every node at every step, which costs memory and time and changes no
    figure."""
    if text.count(CONTROL_START) != 1:
        raise BenchError("a deck needs one control block that starts by setting num_threads=1")
    head, control = text.split(CONTROL_START)
    found = sorted(set(re.findall(r"\b([vi])\(([A-Za-z0-9_.]+)\)", control)))
    if not found:
        raise BenchError("the control block reads no voltage or current")
    names = [f"{kind}({node})" for kind, node in found]
    saves = ["save " + " ".join(names[index:index + SAVE_PER_LINE]) for index in range(0, len(names), SAVE_PER_LINE)]
    return head + CONTROL_START + "\n".join(saves) + "\n" + control


# The strike bench runs as one deck of the hold cases and one for each onset before the read, and
# the strikex bench as one deck for each onset of each review set, and virsel.strikerun merges their
# figures. The solver steps finely through every strike of a deck in all of its columns, so a deck
# of one onset costs far less than its share of a deck of all of them (doc/run_times.rst).
STRIKE_DECKS = {"strike_hold": strike.HOLD} | {f"strike_read_{('%.1f' % onset).replace('.', 'p')}": onset
                                              for onset in strike.ONSETS}
STRIKEX_DECKS = {f"strikex_{strike.onset_label(*onset[:3])}": onset[:3] for onset in strike.review_onsets()}
DECKS = ["write", "halfselect", "read"] + list(STRIKE_DECKS) + list(STRIKEX_DECKS) + ["strike6t", "refresh"]


@dataclass(frozen=True)
class Step:
    """A deck's tmax (ns) above TMAX, and the largest differences from the same deck at TMAX at tt
    on the schematic: levels and margins (mV), restore errors (points of VDD), the strike charge
    (points of Q), times (%), and the seconds of the run at tmax and of the one at TMAX."""
    tmax: float
    millivolts: float
    restore: float
    charge: float
    time_pct: float
    seconds: float
    reference_seconds: float


TMAX = 0.02
# a deck takes a larger step only where tests/test_steps.py finds the same flips at tt as at TMAX and
# every figure within the plan's bounds; the figures below are that comparison on the decks of
# 8bd98f5, one ngspice on each of two cores. The strikex decks met the same bounds at 40 ps, but
# their comparison would cost the tests about as much as the step saves each sign-off run.
STEPS = {
    "strike_read_0p2": Step(0.04, 0.4, 0.0004, 0.014, 0.02, 4.8, 6.3),
    "strike_read_0p5": Step(0.04, 0.7, 0.0007, 0.017, 0.04, 4.7, 5.8),
    "strike_read_1p0": Step(0.04, 1.3, 0.0015, 0.013, 0.04, 4.8, 6.2),
}


def deck_steps(name):
    """The step arguments of a strike or strikex deck."""
    return {"tmax": STEPS[name].tmax if name in STEPS else TMAX}


def step_note(name):
    """What the deck's comment says of its step."""
    if name not in STEPS:
        return None
    step = STEPS[name]
    return (f"at tt on the schematic the same deck at {TMAX * 1000:g} ps gave the same flips, levels and margins "
            f"within {step.millivolts:g} mV, restore errors within {step.restore:g} points of VDD, the charge "
            f"within {step.charge:g} points of Q and times within {step.time_pct:g}%, in {step.seconds:g} s "
            f"against {step.reference_seconds:g} s")


def strike_group(case):
    return "hold" if case.onset == strike.HOLD else "read"


def deck_cases(name):
    """The cases that one strike or strikex deck decides."""
    if name in STRIKE_DECKS:
        return [case for case in strike.main_cases() if case.onset == STRIKE_DECKS[name]]
    if name in STRIKEX_DECKS:
        onset = STRIKEX_DECKS[name]
        return [case for case in strike.review_cases([onset[0]]) if (case.set, case.event, case.lead) == onset]
    raise BenchError(f"no strike deck named {name}; the decks are {', '.join(list(STRIKE_DECKS) + list(STRIKEX_DECKS))}")


def render_strike_deck(name, sizes_path="sizes/default.json", ends=tuple(strike.WINDOW), full=False, **steps):
    """One of the strike bench's decks: the main cases of its onset, at the given window ends."""
    if name not in STRIKE_DECKS:
        raise BenchError(f"no strike deck named {name}; the decks are {', '.join(STRIKE_DECKS)}")
    steps = deck_steps(name) | steps
    return with_saves(render_strike(deck_cases(name), ends, full, sizes_path=sizes_path, note=step_note(name),
                                    **steps))


# the write bench's two decks and the columns that each measures, full; the others are reduced
WRITE_DECKS = {"write": ("w0", "w1"), "halfselect": ("h0", "h1", "f0", "f1")}


def render_write(parts, measured, sizes_path="sizes/default.json"):
    """The write bench's six columns, full where measured and reduced elsewhere, printing the
    figures of the benches in parts; with every column measured and both parts it is the full
    deck that the reduced columns are checked against."""
    plan = write_bench(measured)
    wordlines, lines = stimuli(plan["columns"], plan["cycles"])
    reduced = [column for column in plan["columns"] if not column.full]
    loads = gate_loads([(column.name, column.others) for column in reduced],
                       {column.name: {line: f"{line}_{column.name}" for line in ("rf", "rfb", "wct")}
                        for column in reduced})
    template = environment().get_template("write.sp.j2")
    return with_saves(template.render(parts=list(parts), rows=ROWS, wordline=wordlines[0], lines=lines, **plan,
                                      loads=loads,
                                      load=access_load(sizes_path, GATE_DEVICES), diffusion=DIFFUSION,
                                      write_check=WRITE_CHECK))


def render(name, sizes_path=None):
    """A deck; the strike decks and the reduced columns take the widths of their access loads from
    the sizes, by default the deck's cell's own."""
    if name == "strike6t":
        from . import strike6t
        return strike6t.render(sizes_path=sizes_path or "sizes/sram6t.json")
    if name == "refresh":
        from . import refreshbench
        return refreshbench.render(sizes_path or refreshbench.ROOT / "sizes" / "default.json")
    sizes_path = sizes_path or "sizes/default.json"
    if name in STRIKE_DECKS:
        return render_strike_deck(name, sizes_path)
    if name in STRIKEX_DECKS:
        return render_strikex(STRIKEX_DECKS[name][0], deck_cases(name), sizes_path=sizes_path,
                              note=step_note(name), **deck_steps(name))
    if name in WRITE_DECKS:
        return render_write([name], WRITE_DECKS[name], sizes_path)
    if name != "read":
        raise BenchError(f"no deck named {name}; the decks are {', '.join(DECKS)}")
    plan = read_bench()
    wordlines, lines = stimuli(plan["columns"], plan["cycles"])
    template = environment().get_template("read.sp.j2")
    return with_saves(template.render(rows=ROWS, wordline=wordlines[0], lines=lines, **plan,
                                      read_check=READ_CHECK, read_sample=READ_SAMPLE))


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m virsel.benches", description="Render the testbench decks.")
    parser.add_argument("--out", default="benches", help="folder for the decks")
    parser.add_argument("names", nargs="*", default=DECKS, help="decks to render (default: all)")
    args = parser.parse_args(argv)

    # render every deck before writing any
    try:
        decks = {name: render(name) for name in args.names}
    except (BenchError, strike.StrikeError, sizing.SizeError, jinja2.TemplateError) as error:
        print(f"virsel.benches: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (out / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
