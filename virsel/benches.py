"""Testbench decks of the cells, rendered from the Jinja2 templates."""

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .netlist import environment

ROWS = 16

# stimulus edges (ns)
EDGE = 0.05
ASSERT_EDGE = 0.1
RELEASE_EDGE = 0.2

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
CYCLE = 2.7

# data checks (ns after the wordline's fall)
WRITE_CHECK = 2.0
READ_CHECK = 1.0
READ_SAMPLE = 1.0

# run past the last check, which the buffers delay by about 0.1 ns (ns)
TAIL = 0.5


# figures that each bench prints
FIGURES = {
    "write": ["t_write0_ps", "t_write1_ps", "halfselect_errors", "halfselect_rise0_v", "halfselect_drop1_v",
              "stim_lead_ps", "stim_hold_ps", "stim_after_write_ps", "stim_after_write_wl_ps",
              "stim_release_after_fall_ps", "unaccessed_errors"],
    "read": ["swing_mv", "errors", "disturb_v", "stim_lead_ps", "stim_hold_ps", "unaccessed_errors"],
}


class BenchError(Exception):
    pass


@dataclass
class Column:
    name: str
    others: int
    roles: list = field(default_factory=list)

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
        return " ".join(f"{time:.4g}n {level}" for time, level in self.points)


def write_bench():
    columns = [
        Column("w0", others=1, roles=["write1", "read", "write0"]),
        Column("w1", others=0, roles=["write0", "read", "write1"]),
        Column("h0", others=1, roles=["write0", "read", "half"]),
        Column("h1", others=0, roles=["write1", "read", "half"]),
    ]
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
    wordline = Waveform(0)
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

        wordline.move(cycle.wl_rise, vdd)
        wordline.move(cycle.wl_fall, 0)
        for column in columns:
            role = column.roles[index]
            wave = lines[column.name]
            if role not in ("write0", "write1", "read", "half"):
                raise BenchError(f"unknown role {role} of column {column.name}")

            # refresh before the wordline, released once it is up
            if role in ("read", "half"):
                wave["rf"].move(cycle.wl_rise - LEAD, vpp, ASSERT_EDGE)
                wave["rfb"].move(cycle.wl_rise - LEAD, vnn, ASSERT_EDGE)
                release = cycle.wl_rise + HOLD + RELEASE_EDGE / 2
                wave["rf"].move(release, 0, RELEASE_EDGE)
                wave["rfb"].move(release, vdd, RELEASE_EDGE)

            # bitline floats for a read
            if role == "read":
                wave["preb"].move(cycle.wl_rise - 0.1, vdd)
                wave["preb"].move(cycle.wl_fall + PRECHARGE_BACK, 0)

            # selected column of a write: no refresh while WCT is low, one after it
            if role in ("write0", "write1"):
                driver = "wd0" if role == "write0" else "wd1b"
                on = vdd if role == "write0" else 0
                off = 0 if role == "write0" else vdd
                wave["preb"].move(cycle.start + 0.05, vdd)
                wave["wct"].move(cycle.start + 0.1, 0)
                wave[driver].move(cycle.start + 0.15, on)
                wave["wct"].move(cycle.wct_rise, vdd)
                wave[driver].move(cycle.wct_rise, off)
                wave["rf"].move(cycle.after_write, vpp, ASSERT_EDGE)
                wave["rfb"].move(cycle.after_write, vnn, ASSERT_EDGE)
                release = cycle.wl_fall + RELEASE_AFTER_FALL + RELEASE_EDGE / 2
                wave["rf"].move(release, 0, RELEASE_EDGE)
                wave["rfb"].move(release, vdd, RELEASE_EDGE)
                wave["preb"].move(cycle.wl_fall + PRECHARGE_BACK, 0)

    return wordline, lines


def render(name):
    benches = {"write": write_bench, "read": read_bench}
    if name not in benches:
        raise BenchError(f"no bench named {name}; the benches are {', '.join(benches)}")
    plan = benches[name]()
    wordline, lines = stimuli(plan["columns"], plan["cycles"])
    template = environment().get_template(f"{name}.sp.j2")
    return template.render(rows=ROWS, wordline=wordline, lines=lines, **plan,
                           write_check=WRITE_CHECK, read_check=READ_CHECK, read_sample=READ_SAMPLE)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m virsel.benches", description="Render the testbench decks.")
    parser.add_argument("--out", default="benches", help="folder for the decks")
    parser.add_argument("names", nargs="*", default=["write", "read"], help="benches to render")
    args = parser.parse_args(argv)

    # render every deck before writing any
    try:
        decks = {name: render(name) for name in args.names}
    except (BenchError, jinja2.TemplateError) as error:
        print(f"virsel.benches: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (out / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
