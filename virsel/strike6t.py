"""Strike bench of the unhardened 6T peer: the 11T's strike on d and db of reduced 6T columns."""

import math
import re
from dataclasses import dataclass

from . import benches, ngspice, strike
from . import sizes as sizing
from .netlist import environment

NODES = ("d", "db")
SIGNS = (1, -1)
STATES = (0, 1)
HOLD = strike.HOLD
ONSETS = strike.ONSETS

# hold: the strike comes this long after row 1's read wordline falls at the cell, and the measured
# read's wordline rises this long after the strike (ns)
HOLD_WAIT = 5.0

# each strike's charge is integrated over this long from its onset (ns)
CHARGE_WINDOW = 3.0

TMAX = 0.02

StrikeError = strike.StrikeError
BenchError = benches.BenchError


@dataclass(frozen=True)
class Case:
    node: str
    sign: int
    state: int
    onset: object

    def __post_init__(self):
        if not isinstance(self.node, str) or self.node not in NODES:
            raise StrikeError(f"no 6T strike node {self.node!r}; the nodes are {', '.join(NODES)}")
        if not _integer(self.sign) or self.sign not in SIGNS:
            raise StrikeError(f"a strike's sign is +1 or -1, not {self.sign!r}")
        if not _integer(self.state) or self.state not in STATES:
            raise StrikeError(f"a stored state is 0 or 1, not {self.state!r}")
        if self.onset != HOLD and (not _number(self.onset) or self.onset not in ONSETS):
            onsets = ", ".join(f"{onset:g}" for onset in ONSETS)
            raise StrikeError(f"onset {self.onset!r} is neither {HOLD!r} nor one of {onsets} ns before the wordline")

    @property
    def name(self):
        sign = "p" if self.sign > 0 else "n"
        timing = HOLD if self.onset == HOLD else f"{self.onset:g}".replace(".", "p")
        return f"{self.node}{sign}_s{self.state}_{timing}"

    def describe(self):
        sign = "+" if self.sign > 0 else "-"
        timing = "in hold" if self.onset == HOLD else f"{self.onset:g} ns before the wordline"
        return f"{sign}strike on {self.node}, storing {self.state}, {timing}"


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def all_cases():
    """The 32 cases: d and db, both signs, both states, hold and three onsets before the read."""
    return [Case(node, sign, state, onset)
            for onset in (HOLD,) + ONSETS
            for state in STATES
            for node in NODES
            for sign in SIGNS]


class Column:
    """Row 0 is written across its data, row 1 is read, then row 0; rows 1 to 15 hold the other data."""

    @property
    def start(self):
        return 1 - self.state

    @property
    def others(self):
        return 1 - self.state

    @property
    def roles(self):
        return [f"write{self.state}", "read", "read"]


@dataclass
class StrikeColumn(Column):
    name: str
    case: Case
    t0: float

    @property
    def state(self):
        return self.case.state

    def describe(self):
        return self.case.describe()


@dataclass
class UnstruckColumn(Column):
    name: str
    state: int

    @property
    def case(self):
        return None

    def describe(self):
        return f"no strike, storing {self.state}"


def bench(cases=None):
    """Columns of one run: each is written, sees a read of row 1, and its row 0 is read.

    Every column shares the same cycles, so the hold strikes and the measured read are placed
    HOLD_WAIT apart, and the other onsets are taken before that read. Two unstruck columns, one
    for each state, show whether the reads alone upset the cell."""
    cases = all_cases() if cases is None else list(cases)
    if not cases:
        raise BenchError("a strike6t deck needs at least one case")
    for case in cases:
        if not isinstance(case, Case):
            raise BenchError(f"{case!r} is not a 6T strike case (virsel.strike6t.Case)")
    if len(set(cases)) != len(cases):
        raise BenchError("a strike case is listed twice")

    cycles = benches.sequence(["write", "read"])
    cycles[1].row = 1
    hold_t0 = cycles[1].wl_fall + benches.WL_DELAY + HOLD_WAIT
    rise = hold_t0 + HOLD_WAIT
    cycles.append(benches.Cycle("read", rise - benches.WL_DELAY - benches.WL_RISE))

    columns = []
    for index, case in enumerate(cases):
        t0 = hold_t0 if case.onset == HOLD else rise - case.onset
        columns.append(StrikeColumn(f"c{index}", case, round(t0, 4)))
    unstruck = [UnstruckColumn(f"u{state}", state) for state in STATES]
    measured = cycles[2]
    return {"cycles": cycles, "columns": columns, "unstruck": unstruck, "measured": measured,
            "stop": measured.wl_fall + benches.FLIP_CHECK + benches.TAIL}


def strike_window(plan):
    """Earliest and latest strike onset that the deck can decide (ns): after the write's cycle, and
    no later than the measured read's wordline fall, which the flip check follows."""
    return plan["cycles"][0].end, plan["measured"].wl_fall


def check_times(plan):
    earliest, latest = strike_window(plan)
    for column in plan["columns"]:
        if not _number(column.t0) or not math.isfinite(column.t0):
            raise BenchError(f"column {column.name} has no strike time: {column.t0!r}")
        if not earliest <= column.t0 <= latest:
            raise BenchError(f"column {column.name} ({column.case.name}) is struck at {column.t0:g} ns, outside "
                             f"{earliest:g} to {latest:g} ns (the end of the write's cycle to the measured "
                             f"read's wordline fall)")
    names = [column.name for column in plan["columns"] + plan["unstruck"]]
    if len(set(names)) != len(names):
        raise BenchError("a column name is used twice")


def inverse(wave):
    """The waveform with VDD and 0 swapped, for the BLB drivers."""
    swap = {"{vdd}": 0, 0: "{vdd}"}
    for _, level in wave.points:
        if level not in swap:
            raise BenchError(f"a write driver's waveform has a level {level!r} that is neither VDD nor 0")
    flipped = benches.Waveform(swap[wave.points[0][1]])
    flipped.points = [(time, swap[level]) for time, level in wave.points]
    flipped.level = swap[wave.level]
    return flipped


def access_load(sizes_path="sizes/sram6t.json"):
    """Type and size of M1 and M2, the part of a 6T cell that loads BL and BLB."""
    devices = sizing.load(sizes_path, "sram6t")
    load = {}
    for name in ("M1", "M2"):
        device = devices[name]
        if device["fingers"] != 1:
            raise BenchError(f"the access load assumes one finger for {name}")
        load[name] = {"type": device["type"], "w": device["w"], "l": device["l"]}
    return load


def onset_label(onset):
    return ("%.1f" % onset).replace(".", "p")


def figures(plan=None):
    """Names of the figures that the deck of a plan prints."""
    plan = bench() if plan is None else plan
    names = ["flips", "flips_hold", "flips_read", "charge_error_pct", "margin_mv", "held_cases", "unstruck_flips",
             "unstruck_margin_mv"]
    onsets = {column.case.onset for column in plan["columns"]}
    names += [f"stim_onset_{onset_label(onset)}_ps" for onset in ONSETS if onset in onsets]
    if HOLD in onsets:
        names += ["stim_hold_after_ns", "stim_hold_before_ns"]
    return names


def render(cases=None, sizes_path="sizes/sram6t.json", plan=None):
    """The strike6t deck of the cases, or of a plan from bench whose strike times a study has moved."""
    if cases is not None and plan is not None:
        raise BenchError("give the cases or a plan, not both")
    plan = bench(cases) if plan is None else plan
    check_times(plan)
    columns = plan["columns"] + plan["unstruck"]
    wordlines, lines = benches.stimuli(columns, plan["cycles"])

    sources = {}

    def source(kind, wave):
        """One PWL source for each distinct waveform."""
        key = (kind, wave.spice())
        if key not in sources:
            sources[key] = f"{kind}{len(sources)}"
        return sources[key]

    drives = {}
    for column in columns:
        wave = lines[column.name]
        drives[column.name] = {"preb": source("preb", wave["preb"]), "wd0": source("wd0", wave["wd0"]),
                               "wd1b": source("wd1b", wave["wd1b"]), "wd0b": source("wd0b", inverse(wave["wd0"])),
                               "wd1": source("wd1", inverse(wave["wd1b"]))}
    waves = {name: text for (kind, text), name in sources.items()}

    # the onsets that the deck reports, each from the first column struck at it
    onsets = []
    for onset in ONSETS:
        timed = [column for column in plan["columns"] if column.case.onset == onset]
        if timed:
            onsets.append((onset_label(onset), timed[0].t0))
    hold = [column.t0 for column in plan["columns"] if column.case.onset == HOLD]

    template = environment().get_template("strike6t.sp.j2")
    text = template.render(columns=plan["columns"], unstruck=plan["unstruck"], cycles=plan["cycles"],
                           measured=plan["measured"], stop=plan["stop"], wordlines=wordlines, lines=drives,
                           waves=waves, marks=benches.strike_marks(rises=[column.t0 for column in plan["columns"]]),
                           load=access_load(sizes_path), diffusion=benches.DIFFUSION, rows=benches.ROWS,
                           flip_check=benches.FLIP_CHECK, charge_window=CHARGE_WINDOW, tmax=TMAX, onsets=onsets,
                           hold_t0=hold[0] if hold else None, hold_wait=HOLD_WAIT)
    return benches.with_saves(text)


@dataclass(frozen=True)
class CaseLine:
    column: str
    name: str
    flip: int
    charge: float
    margin: float


CASE_LINE = re.compile(r"^case (c\d+) (\S+) flip (\S+) charge (\S+) margin (\S+)$")


def case_lines(log):
    """The case lines of a strike6t run by case name. The deck prints how many it has, so a
    missing, repeated or garbled line is an error."""
    found = {}
    columns = set()
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "case":
            continue
        match = CASE_LINE.match(line.strip())
        if not match:
            raise ngspice.SimError(f"garbled case line: {line!r}")
        column, name, flip, charge, margin = match.groups()
        for label, value in (("flip", flip), ("charge", charge), ("margin", margin)):
            if not ngspice.NUMBER.match(value):
                raise ngspice.SimError(f"case {name}: {label} is not a number: {value!r}")
        if float(flip) not in (0.0, 1.0):
            raise ngspice.SimError(f"case {name}: flip is {flip}, not 0 or 1")
        if name in found or column in columns:
            raise ngspice.SimError(f"case {name} ({column}) is printed twice")
        columns.add(column)
        found[name] = CaseLine(column, name, int(float(flip)), float(charge), float(margin))
    count = ngspice.parse_figures(log, ["cases"])["cases"]
    expected = {f"c{index}" for index in range(int(count))}
    if count != int(count) or columns != expected:
        missing = sorted(expected - columns, key=lambda name: int(name[1:]))
        extra = sorted(columns - expected)
        raise ngspice.SimError(f"the deck has {count:g} cases and printed {len(found)} case lines"
                               + (f"; missing {', '.join(missing)}" if missing else "")
                               + (f"; unexpected {', '.join(extra)}" if extra else ""))
    return found
