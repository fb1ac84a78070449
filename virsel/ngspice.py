"""Batch ngspice runs of the bench decks, one folder and one thread per run."""

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# the corners of the specification
CORNERS = {
    "tt": ("tt", 27), "tt_cold": ("tt", -40), "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125),
    "sf_cold": ("sf", -40), "sf_hot": ("sf", 125), "fs_cold": ("fs", -40), "fs_hot": ("fs", 125),
}

# "name = value", and a measure's own "name = value at= time" or "from= ... to= ..."
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)((\s+[a-z]+=\s*\S+)*)\s*$")
# ngspice goes on after an error in a control block, so its log is searched for one
ERROR = re.compile(r"^\s*(Error\b|.*\bfailed!\s*$|.*\bfatal error\b)", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "hard11t.limits.toml"


class SimError(Exception):
    pass


def corner_parameters(corner, limits=LIMITS):
    """The .param values that the specification gives a corner, such as the strike charge."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise SimError(f"no limits file {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{limits}: {error}") from None
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            return dict(entry.get("params", {}))
    raise SimError(f"{limits} has no corner {corner}")


def cores():
    """The cores that this process may use, one ngspice thread each."""
    return len(os.sched_getaffinity(0))


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise SimError(f"no IHP SG13G2 ngspice set-up under {root}")
    return root


@dataclass
class Run:
    corner: str
    figures: dict
    folder: Path
    log: str


def parse_figures(text, names):
    """Values of the named figures in ngspice output; a missing or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2)
        if not NUMBER.match(value):
            raise SimError(f"figure {name} is not a number: {value!r}")
        if name in found:
            raise SimError(f"figure {name} is printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def check_log(log, where):
    match = ERROR.search(log)
    if match:
        raise SimError(f"ngspice reported an error in {where}: {match.group(0).strip()}")


def prepare(deck, netlist, corner, folder, params=None, cell="hard11t"):
    """Copy of the deck for one corner, with the kit's corner sections and the given netlist of the cell.

    params replaces some of the corner's parameters from the specification, such as q_strike."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    text = Path(deck).read_text()
    lines = []
    found = {"libs": 0, "include": 0, "vdd": 0}
    for line in text.splitlines():
        if line.startswith(".lib cornerMOSlv.lib") or line.startswith(".lib cornerMOShv.lib"):
            line = f"{line.rsplit(' ', 1)[0]} mos_{process}"
            found["libs"] += 1
        elif line.startswith(".include ") and line.endswith(f"{cell}.spice"):
            line = f".include {Path(netlist).resolve()}"
            found["include"] += 1
        if line.startswith(".param vdd="):
            # the specification's parameters come first, as signoff places them
            values = corner_parameters(corner)
            unknown = sorted(set(params or {}) - set(values))
            if unknown:
                raise SimError(f"no corner parameter {', '.join(unknown)}; the parameters are {', '.join(values)}")
            values.update(params or {})
            lines.extend(f".param {name}={value!r}" for name, value in values.items())
            lines.append(line)
            lines.append(f".temp {temp}")
            found["vdd"] += 1
            continue
        lines.append(line)
    if found != {"libs": 2, "include": 1, "vdd": 1}:
        raise SimError(f"{deck} needs the two kit .lib lines, one .include of {cell}.spice and one "
                       f".param vdd= line, and has {found['libs']}, {found['include']} and {found['vdd']}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    init = kit_root() / "libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    return folder / "deck.sp"


def run(deck, names, corner="tt", netlist="signoff/hard11t.spice", folder="build/sim/run", params=None,
        cell="hard11t"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    path = prepare(deck, netlist, corner, folder, params, cell)
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(log, folder)
    return Run(corner, parse_figures(log, names), folder, log)


def sweep(deck, names, corners, netlist="signoff/hard11t.spice", folder="build/sim", workers=2, cell="hard11t"):
    """One run per corner, at most workers at a time."""
    def one(corner):
        return run(deck, names, corner, netlist, Path(folder) / corner, cell=cell)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, corners))
