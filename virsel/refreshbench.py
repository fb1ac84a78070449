"""The refresh bench: its deck, and the timing figures read from the waveforms that it writes."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import benches
from .netlist import environment

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16

# both ends of the boost window (V)
ENDS = ({"name": "low", "vpp": 2.4, "vnn": -1.5}, {"name": "high", "vpp": 2.6, "vnn": -1.7})

# stimulus timing (ns); the generator takes 2 to 3.7 ns from ACCESS to both lines at 90% over the
# corners, so ACCESS leads the wordline by 3.5 ns, and the written row's wordline stays up 3.5 ns
# after WCT's rise
EDGE = 0.05
ACCESS_AT = 0.2
ACCESS_WIDTH = 0.5
SHORT_ACCESS_WIDTH = 0.1
READ_AT = 3.7
READ_WIDTH = 1.2
WCT_FALL = 6.5
WRITE_AT = 6.8
WCT_RISE = 7.5
WRITE_FALL = 11.0
PERIODIC_AT = 13.0
PERIODIC_WIDTH = 2.0
STOP = 18.0

# WCT's rise to the end of the time in which no refresh may start (ns)
GATE_AFTER_RISE = 0.5
# an ideal two-stage pump draws three times its output charge from VDD
PUMP_FACTOR = 3.0
T_REF_NS = 100.0

# limits of the after-write delay, for picking the run nearest to one of them (ps)
AFTER_WRITE_WINDOW = (500.0, 1000.0)


class MeasureError(Exception):
    """A waveform that can't give a figure: the message says which and why."""


def pwl(points):
    return " ".join(f"{time:.4g}n {level}" for time, level in points)


def pulse(start, width, low="0", high="{vdd}", edge=EDGE):
    """A pulse whose 50% points are at start and start + width."""
    half = edge / 2
    return [(0.0, low), (start - half, low), (start + half, high), (start + width - half, high),
            (start + width + half, low)]


def steps(*changes, first="0", edge=EDGE):
    points = [(0.0, first)]
    level = first
    for time, new in changes:
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return points


@dataclass
class Run:
    name: str
    about: str
    end: str = "low"
    cells: bool = False
    access: list = field(default_factory=lambda: [(ACCESS_AT, ACCESS_WIDTH)])
    periodic: list = field(default_factory=lambda: [(PERIODIC_AT, PERIODIC_WIDTH)])


def runs():
    """The two columns of cells, one at each end of the window, and the columns of gate loads that
    move PERIODIC and ACCESS round the write (second review cases 1 and 4, V1 and V2)."""
    write = WCT_RISE - WCT_FALL
    return [
        Run("main_low", "16 cells at the low end of the window: a read, a write and a periodic refresh",
            "low", True),
        Run("main_high", "gate loads at the high end of the window: a read, a write and a periodic refresh",
            "high"),
        Run("per_wct_fall", "PERIODIC from WCT's fall", periodic=[(WCT_FALL, PERIODIC_WIDTH)]),
        Run("per_inside", "PERIODIC of 400 ps inside the write", periodic=[(WCT_FALL + 0.3, 0.4)]),
        Run("per_wct_rise", "PERIODIC from WCT's rise", periodic=[(WCT_RISE, PERIODIC_WIDTH)]),
        Run("per_after_rise", "PERIODIC from 250 ps after WCT's rise", periodic=[(WCT_RISE + 0.25, PERIODIC_WIDTH)]),
        Run("access_before_write", "ACCESS 100 ps before WCT falls, lasting into the write",
            access=[(ACCESS_AT, ACCESS_WIDTH), (WCT_FALL - 0.1, write / 2)]),
        Run("short_access", "an ACCESS pulse of 100 ps", access=[(ACCESS_AT, SHORT_ACCESS_WIDTH)]),
        Run("per_held", "PERIODIC held high from before the read until after the write's refresh",
            periodic=[(0.3, PERIODIC_AT - 0.3)]),
    ]


def stimuli(run):
    def pulses(items):
        points = [(0.0, "0")]
        for start, width in items:
            points += pulse(start, width)[1:]
        return pwl(points)

    wordline = pulses([(READ_AT, READ_WIDTH), (WRITE_AT, WRITE_FALL - WRITE_AT)])
    wct = pwl(steps((WCT_FALL, "0"), (WCT_RISE, "{vdd}"), first="{vdd}"))
    # precharge off while the read's bitline floats and through the write; the driver writes 0
    preb = pwl(steps((READ_AT - 0.2, "{vdd}"), (READ_AT + READ_WIDTH + 0.2, "0"),
                     (WCT_FALL, "{vdd}"), (WRITE_FALL + 0.2, "0")))
    wd0 = pwl(pulse(WCT_FALL + 0.05, WCT_RISE - WCT_FALL - 0.1))
    return {"access": pulses(run.access), "periodic": pulses(run.periodic), "wct": wct, "wl": wordline,
            "preb": preb, "wd0": wd0}


def column_load(sizes_path=ROOT / "sizes" / "default.json"):
    devices = json.loads(Path(sizes_path).read_text())["devices"]

    def one(name):
        device = devices[name]
        return {"type": device["type"], "w": float(device["w"].rstrip("u")), "l": float(device["l"].rstrip("u"))}

    return {"rf": one("M8"), "rfb": one("M5")}


def render(sizes_path=ROOT / "sizes" / "default.json"):
    items = []
    for run in runs():
        values = dict(vars(run))
        values.update(stimuli(run))
        items.append(values)
    template = environment().get_template("refresh.sp.j2")
    return benches.with_saves(template.render(runs=items, ends=ENDS, rows=ROWS, load=column_load(sizes_path),
                                              stop=STOP))


# waveforms

def read_table(path):
    """The columns of a wrdata file with one time scale and vector names, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"no waveform file {path}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{number}: {len(parts)} values for {len(names)} names")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise through the file")
    return columns


def crossing(times, values, level, rising, after=0.0, before=None):
    """The first time after `after` (and before `before`) at which the wave crosses level in the
    given direction, linearly interpolated, or None."""
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= after:
            continue
        if before is not None and t0 >= before:
            return None
        v0, v1 = values[index - 1], values[index]
        crossed = (v0 < level <= v1) if rising else (v0 > level >= v1)
        if crossed:
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if time <= after:
                continue
            if before is not None and time >= before:
                return None
            return time
    return None


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    raise MeasureError(f"no value at {time * 1e9:.3f} ns, after the end of the run")


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        v0 = value_at(times, values, t0)
        v1 = value_at(times, values, t1)
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


class Column:
    """One run's lines, with the levels of its refresh: 90% and 50% of the full swing of RF (0 to
    VPP) and RFB (VDD to VNN)."""

    def __init__(self, table, name, vdd):
        self.name = name
        self.time = table["time"]

        def wave(key):
            full = f"{key}"
            if full not in table:
                raise MeasureError(f"run {name}: the waveforms hold no {full}")
            return table[full]

        self.access = wave(f"v(access_{name})")
        self.periodic = wave(f"v(periodic_{name})")
        self.wct = wave(f"v(wct_{name})")
        self.wl = wave(f"v(wl_{name})")
        self.rf = wave(f"v(rf_{name})")
        self.rfb = wave(f"v(rfb_{name})")
        self.rf_g2 = wave(f"v(xgen_{name}.rf_g2)")
        self.rfb_g2 = wave(f"v(xgen_{name}.rfb_g2)")
        self.i_vdd = wave(f"i(vgen_vdd_{name})")
        self.i_vpp = wave(f"i(vgen_vpp_{name})")
        self.i_vnn = wave(f"i(vgen_vnn_{name})")
        self.vdd = vdd
        self.vpp = wave(f"v(vpp_{name})")[0]
        self.vnn = wave(f"v(vnn_{name})")[0]
        if not (self.vpp > vdd and self.vnn < 0):
            raise MeasureError(f"run {name}: VPP {self.vpp} V and VNN {self.vnn} V are not beyond the rails")
        self.rf90, self.rf50 = 0.9 * self.vpp, 0.5 * self.vpp
        self.rfb90 = vdd - 0.9 * (vdd - self.vnn)
        self.rfb50 = vdd - 0.5 * (vdd - self.vnn)

    def cross(self, values, level, rising, after=0.0, before=None):
        return crossing(self.time, values, level, rising, after, before)

    def edge(self, values, rising, after=0.0, what="edge"):
        time = self.cross(values, self.vdd / 2, rising, after)
        if time is None:
            raise MeasureError(f"run {self.name}: no {what} after {after * 1e9:.3f} ns")
        return time

    def asserted(self, after, level="90"):
        """Both lines beyond the level (the later of the two crossings), or None."""
        rf = self.cross(self.rf, self.rf90 if level == "90" else self.rf50, True, after)
        rfb = self.cross(self.rfb, self.rfb90 if level == "90" else self.rfb50, False, after)
        if rf is None or rfb is None:
            return None
        return max(rf, rfb)

    def released(self, after):
        """The first release edge: RF falling through or RFB rising through its 90% level."""
        found = [time for time in (self.cross(self.rf, self.rf90, False, after),
                                   self.cross(self.rfb, self.rfb90, True, after)) if time is not None]
        return min(found) if found else None

    def need(self, time, what):
        if time is None:
            raise MeasureError(f"run {self.name}: {what} never happens")
        return time

    def step1_pct(self, after):
        """The share of the first step's swing reached when the second step starts (the gate of
        each line's second-step device through its 50% level), the smaller of RF and RFB; zero
        when a second step never starts."""
        start_rf = self.cross(self.rf_g2, self.vpp / 2, False, after)
        start_rfb = self.cross(self.rfb_g2, (self.vdd + self.vnn) / 2, True, after)
        if start_rf is None or start_rfb is None:
            return 0.0
        rf = value_at(self.time, self.rf, start_rf) / self.vdd * 100
        rfb = (self.vdd - value_at(self.time, self.rfb, start_rfb)) / self.vdd * 100
        return min(rf, rfb)


def main_figures(column):
    """The seven timing figures of one column of cells, in ps, % and pA. A refresh edge that never
    comes gives the run's length in the failing sense (a lead or hold of minus the run, a delay of
    the run, a width or share of zero), so a generator that fails its timing fails its rows and
    never voids the run."""
    figures = {}
    run = (column.time[-1] - column.time[0]) * 1e12

    def span(later, earlier, missing):
        return missing if later is None or earlier is None else (later - earlier) * 1e12

    # access refresh
    access = column.edge(column.access, True, 0.0, "ACCESS")
    wl_rise = column.edge(column.wl, True, access, "read wordline rise")
    wl90 = column.need(column.cross(column.wl, 0.9 * column.vdd, True, access), "the read wordline at 90%")
    lead = column.asserted(access)
    release = column.released(lead) if lead is not None else None
    figures["lead_ps"] = span(wl_rise, lead, -run)
    figures["hold_ps"] = span(release, wl90, -run)
    steps_pct = [column.step1_pct(access)]

    # post-write refresh
    wct_rise = column.edge(column.wct, True, wl_rise, "WCT rise")
    wl_fall = column.edge(column.wl, False, wct_rise, "write wordline fall")
    start = column.asserted(wct_rise, "50")
    full = column.asserted(wct_rise)
    figures["after_write_ps"] = span(start, wct_rise, run)
    figures["after_write_wl_ps"] = span(wl_fall, full, -run)
    steps_pct.append(column.step1_pct(wct_rise))

    # periodic refresh
    periodic = column.edge(column.periodic, True, wl_fall, "PERIODIC rise")
    periodic_fall = column.edge(column.periodic, False, periodic, "PERIODIC fall")
    held = column.asserted(periodic)
    periodic_release = column.released(held) if held is not None else None
    figures["periodic_release_ps"] = span(periodic_release, periodic_fall, run)
    figures["periodic_width_ps"] = span(periodic_release, held, 0.0)
    steps_pct.append(column.step1_pct(periodic))
    figures["step1_pct"] = min(steps_pct)

    # charge of one periodic refresh, the boost levels' share through an ideal pump, per cell at t_ref
    begin, end = periodic - 0.2e-9, column.time[-1]
    charge = (abs(integral(column.time, column.i_vdd, begin, end))
              + PUMP_FACTOR * abs(integral(column.time, column.i_vpp, begin, end))
              + PUMP_FACTOR * abs(integral(column.time, column.i_vnn, begin, end)))
    figures["standby_pa"] = charge / (T_REF_NS * 1e-9) / ROWS * 1e12
    return figures


def gate_error(column):
    """A refresh that starts while WCT is low or within 500 ps of its rise, or one that is still at
    90% 500 ps after WCT falls (second review case 1, V2)."""
    fall = column.edge(column.wct, False, 0.0, "WCT fall")
    rise = column.edge(column.wct, True, fall, "WCT rise")
    blocked = rise + GATE_AFTER_RISE * 1e-9
    if column.cross(column.rf, column.rf50, True, fall, blocked) is not None:
        return True
    if column.cross(column.rfb, column.rfb50, False, fall, blocked) is not None:
        return True
    late = fall + GATE_AFTER_RISE * 1e-9
    return (value_at(column.time, column.rf, late) > column.rf90
            or value_at(column.time, column.rfb, late) < column.rfb90)


def release_error(column):
    """An access refresh released before its wordline is at 90%, or a write not followed by
    exactly one refresh that is released after the written row's wordline has fallen (V1). A
    start is counted at 90% of RF's swing, because its 50% point is VDD at the window's low end,
    where the first step ends."""
    access = column.edge(column.access, True, 0.0, "ACCESS")
    wl90 = column.need(column.cross(column.wl, 0.9 * column.vdd, True, access), "the read wordline at 90%")
    asserted = column.asserted(access)
    if asserted is None:
        return True
    release = column.released(asserted)
    if release is not None and release < wl90:
        return True
    rise = column.edge(column.wct, True, wl90, "WCT rise")
    wl_fall = column.edge(column.wl, False, rise, "write wordline fall")
    starts, after = 0, rise
    while True:
        start = column.cross(column.rf, column.rf90, True, after, wl_fall)
        if start is None:
            break
        starts, after = starts + 1, start
    if starts != 1:
        return True
    release = column.released(column.asserted(rise) or wl_fall)
    return release is None or release < wl_fall


def nearest_to_limit(values, window=AFTER_WRITE_WINDOW):
    """Of several values, the one nearest to (or furthest beyond) either end of the window."""
    if not values:
        raise MeasureError("no values to choose from")
    low, high = window
    return min(values, key=lambda value: min(value - low, high - value))


def figures(table, vdd=1.2, names=None):
    names = names or [run.name for run in runs()]
    columns = {name: Column(table, name, vdd) for name in names}
    mains = [column for name, column in columns.items() if name.startswith("main")]
    if not mains:
        raise MeasureError("no main column among the runs")
    per_main = [main_figures(column) for column in mains]
    result = {
        "lead_ps": min(item["lead_ps"] for item in per_main),
        "hold_ps": min(item["hold_ps"] for item in per_main),
        "step1_pct": min(item["step1_pct"] for item in per_main),
        "after_write_ps": nearest_to_limit([item["after_write_ps"] for item in per_main]),
        "after_write_wl_ps": min(item["after_write_wl_ps"] for item in per_main),
        "periodic_release_ps": max(item["periodic_release_ps"] for item in per_main),
        "periodic_width_ps": min(item["periodic_width_ps"] for item in per_main),
        "standby_pa": max(item["standby_pa"] for item in per_main),
    }
    result["gate_errors"] = sum(gate_error(column) for column in columns.values())
    result["release_errors"] = sum(release_error(column) for column in columns.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.refreshbench", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    render_parser = commands.add_parser("render", help="write the deck")
    render_parser.add_argument("--out", required=True)
    measure_parser = commands.add_parser("measure", help="print the figures of a run's waveforms")
    measure_parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.command == "render":
        Path(args.out).write_text(render())
        return 0
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        found = figures(read_table(Path(args.folder) / "refresh.txt"), vdd)
    except MeasureError as error:
        print(f"refreshbench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
