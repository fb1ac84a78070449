"""The benches' own measurement rules, run in ngspice on drawn waveforms."""

import shutil
import subprocess
from pathlib import Path

import pytest

from virsel import netlist, ngspice

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
WRITE_DECK = ROOT / "benches" / "write.sp"
SCHEMATIC = ROOT / "signoff" / "hard11t.spice"

CASE = """measure case
.param vdd=1.2
Vvdd vdd 0 1.2
.subckt fake vss
Vd d vss PWL({{ d }})
Vdb db vss PWL({{ db }})
Rd d vss 1meg
Rdb db vss 1meg
.ends fake
Xc 0 fake
{%- for name, (d, db) in cells.items() %}
.subckt fake_{{ name }} vss
Vd d vss PWL({{ d }})
Vdb db vss PWL({{ db }})
.ends fake_{{ name }}
X{{ name }} 0 fake_{{ name }}
{%- endfor %}
{%- for name, wave in sources.items() %}
V{{ name }} {{ name }} 0 PWL({{ wave }})
{%- endfor %}

.control
set num_threads=1
tran 1p 9n 0 5p
let half = v(vdd)[0] / 2
{{ body }}
.endc
.end
"""

# wordline 50% at 1.0 ns and 5.0 ns, WCT back up 50% at 3.5 ns, so the data checks are at 5.5 and 7.0 ns
WORDLINE = "0 0 0.99n 0 1.01n 1.2 4.99n 1.2 5.01n 0"
WCT = "0 1.2 0.49n 1.2 0.51n 0 3.49n 0 3.51n 1.2"


def falls_at(time, *changes):
    """d from 1 to 0 with its 50% point at time (ns), then toggled at each of changes."""
    wave = f"0 1.2 {time - 0.01}n 1.2 {time + 0.01}n 0"
    level = 0
    for change in changes:
        wave += f" {change - 0.01}n {level} {change + 0.01}n {VDD - level:g}"
        level = VDD - level
    return wave


def mirror(wave):
    points = wave.split()
    return " ".join(point if index % 2 == 0 else f"{VDD - float(point):g}" for index, point in enumerate(points))


def run_case(tmp_path, body, names, d, db, sources=None, cells=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    template = netlist.environment().from_string(
        '{% import "measure.j2" as measure %}' + CASE.replace("{{ body }}", body))
    deck = template.render(d=d, db=db, sources=sources or {"wl": WORDLINE, "wct": WCT}, cells=cells or {})
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    ngspice.check_log(log, tmp_path)
    return ngspice.parse_figures(log, names)


WRITE0 = '{{ measure.write_delay("t", "xc", 0, "wl", "wct", 0.5, 2.0) }}\necho "t_ps = $&t_ps"'
WINDOW = 4000.0


@pytest.mark.parametrize("crossing, changes, expected", [
    (1.2, (), 200.0),
    (4.99, (), 3990.0),
    (5.01, (), WINDOW),
    (1.2, (6.9,), WINDOW),
    (1.2, (7.1,), 200.0),
    (1.2, (5.4, 5.6), WINDOW),
    (1.2, (5.6, 5.8), 200.0),
], ids=["written", "just inside window", "just past window", "lost before check", "lost after check",
        "lost at wct check", "lost between checks"])
def test_write_delay_window_rule(tmp_path, crossing, changes, expected):
    d = falls_at(crossing, *changes)
    figures = run_case(tmp_path, WRITE0, ["t_ps"], d, mirror(d))
    assert figures["t_ps"] == pytest.approx(expected, abs=2.0)


def test_write_delay_needs_the_old_data_first(tmp_path):
    d = falls_at(0.8)
    figures = run_case(tmp_path, WRITE0, ["t_ps"], d, mirror(d))
    assert figures["t_ps"] == pytest.approx(WINDOW, abs=2.0)


def test_write_of_one_crosses_the_other_way(tmp_path):
    body = '{{ measure.write_delay("t", "xc", 1, "wl", "wct", 0.5, 2.0) }}\necho "t_ps = $&t_ps"'
    falling = falls_at(1.3)
    figures = run_case(tmp_path, body, ["t_ps"], mirror(falling), falling)
    assert figures["t_ps"] == pytest.approx(300.0, abs=2.0)

    # a cell that falls during a write of 1 has not been written
    figures = run_case(tmp_path, body, ["t_ps"], falling, mirror(falling))
    assert figures["t_ps"] == pytest.approx(WINDOW, abs=2.0)


HOLD = ('let at = 8e-9\n{{ measure.stored("kept", "xc", 0, "at") }}\n'
        '{{ measure.count_lost("lost", ["kept", "kept"]) }}\necho "lost = $&lost"')


@pytest.mark.parametrize("level, lost", [(0.59, 0), (0.61, 2)])
def test_halfselect_count_at_half_vdd(tmp_path, level, lost):
    d = f"0 0 6n 0 6.1n {level}"
    figures = run_case(tmp_path, HOLD, ["lost"], d, mirror(d))
    assert figures["lost"] == lost


def test_halfselect_count_adds_each_cell(tmp_path):
    body = ('let at = 8e-9\n{{ measure.stored("zero", "xc", 0, "at") }}\n{{ measure.stored("one", "xc", 1, "at") }}\n'
            '{{ measure.count_lost("lost", ["zero", "one"]) }}\necho "lost = $&lost"')
    # d stays low: the cell storing 0 is kept and the one storing 1 is counted
    figures = run_case(tmp_path, body, ["lost"], "0 0", "0 1.2")
    assert figures["lost"] == 1
    figures = run_case(tmp_path, body, ["lost"], "0 1.2", "0 0")
    assert figures["lost"] == 1


@pytest.mark.parametrize("first, second", [(150.0, 90.0), (90.0, 150.0)])
def test_read_swing_takes_the_least(tmp_path, first, second):
    body = (f'let a = {first}\nlet b = {second}\n{{{{ measure.least("low", "a", "b") }}}}\n'
            f'{{{{ measure.greatest("high", "a", "b") }}}}\necho "low = $&low"\necho "high = $&high"')
    figures = run_case(tmp_path, body, ["low", "high"], "0 0", "0 1.2")
    assert figures["low"] == 90.0
    assert figures["high"] == 150.0


def test_bitline_sample_is_one_ns_after_the_wordline(tmp_path):
    sources = {"wl": WORDLINE, "bl": "0 1.2 1.5n 1.2 2.5n 0.2"}
    body = '{{ measure.bitline_at("r", "bl", "wl", 0.5, 1.0) }}\necho "v = $&r_v"'
    figures = run_case(tmp_path, body, ["v"], "0 0", "0 1.2", sources)
    assert figures["v"] == pytest.approx(0.7, abs=0.01)


def test_missing_node_fails(tmp_path):
    body = WRITE0.replace('"xc"', '"xnone"')
    d = falls_at(1.2)
    with pytest.raises(ngspice.SimError, match="error"):
        run_case(tmp_path, body, ["t_ps"], d, mirror(d))


@pytest.mark.parametrize("text", [
    "t_ps = nan\n",
    "t_ps = \n",
    "nothing here\n",
    "t_ps = 12\nt_ps = 13\n",
    "t_ps = 1.2.3\n",
], ids=["nan", "empty", "missing", "twice", "garbled"])
def test_figure_parser_refuses(text):
    with pytest.raises(ngspice.SimError):
        ngspice.parse_figures(text, ["t_ps"])


def test_log_check_refuses_a_failed_measure():
    with pytest.raises(ngspice.SimError):
        ngspice.check_log(" meas tran t_start find t_diff at=1e-09 failed!\n", "case")
    ngspice.check_log("t_ps = 83.5\n", "case")


def test_figure_parser_reads_measure_lines():
    text = "x_v  =  2.915226e-01 at=  6.125000e-09\ny_ps = 83.5\n"
    assert ngspice.parse_figures(text, ["x_v", "y_ps"]) == {"x_v": 0.2915226, "y_ps": 83.5}


def test_refresh_timing_of_a_read(tmp_path):
    # RF 50% at 0.7 ns, wordline 50% at 1.0 ns and 90% at 1.008 ns, RF through 90% falling at 1.21 ns
    sources = {"wl": WORDLINE, "rf": "0 0 0.65n 0 0.75n 2.0 1.2n 2.0 1.3n 0"}
    body = ('{{ measure.refresh_before("r", "wl", "rf", 0.5) }}\n'
            'echo "lead = $&r_lead_ps"\necho "hold = $&r_hold_ps"')
    figures = run_case(tmp_path, body, ["lead", "hold"], "0 0", "0 1.2", sources)
    assert figures["lead"] == pytest.approx(300.0, abs=1.0)
    assert figures["hold"] == pytest.approx(1210.0 - 1008.0, abs=1.0)


def test_refresh_timing_after_a_write(tmp_path):
    # WCT up at 3.5 ns, RF 50% at 4.1 ns and 90% at 4.14 ns, wordline down at 5.0 ns, RF released at 5.21 ns
    sources = {"wl": WORDLINE, "wct": WCT, "rf": "0 0 4.05n 0 4.15n 2.0 5.2n 2.0 5.3n 0"}
    body = ('{{ measure.refresh_after_write("w", "wl", "rf", "wct", 0.5) }}\n'
            'echo "after = $&w_after_ps"\necho "fall = $&w_wl_ps"\necho "release = $&w_release_ps"')
    figures = run_case(tmp_path, body, ["after", "fall", "release"], "0 0", "0 1.2", sources)
    assert figures["after"] == pytest.approx(600.0, abs=1.0)
    assert figures["fall"] == pytest.approx(5000.0 - 4140.0, abs=1.0)
    assert figures["release"] == pytest.approx(210.0, abs=1.0)


@pytest.mark.parametrize("wct", ["0 1.2", "0 1.2 0.49n 1.2 0.51n 0"], ids=["stuck high", "never back up"])
def test_write_delay_without_a_wct_rise(tmp_path, wct):
    d = falls_at(1.2)
    figures = run_case(tmp_path, WRITE0, ["t_ps"], d, mirror(d), {"wl": WORDLINE, "wct": wct})
    assert figures["t_ps"] == pytest.approx(200.0, abs=2.0)


@pytest.mark.parametrize("lost", [[], ["a_1"], ["b_2"], ["a_1", "b_2"]])
def test_unaccessed_cells_are_each_counted(tmp_path, lost):
    # rows 1 and 2 of column a hold 1, of column b hold 0; a lost cell ends on the other side
    columns = [{"name": "a", "others": 1}, {"name": "b", "others": 0}]
    cells = {}
    for column in columns:
        for row in (1, 2):
            name = f"{column['name']}_{row}"
            value = column["others"] if name not in lost else 1 - column["others"]
            cells[name] = ("0 1.2", "0 0") if value else ("0 0", "0 1.2")
    body = ('let at = 8e-9\n{{ measure.unaccessed("gone", columns, 3, "at") }}\necho "gone = $&gone"')
    template_body = body.replace("columns", str(columns).replace("'", '"'))
    figures = run_case(tmp_path, template_body, ["gone"], "0 0", "0 1.2", cells=cells)
    assert figures["gone"] == len(lost)


def test_deck_copy_takes_the_corner_and_netlist(tmp_path):
    path = ngspice.prepare(WRITE_DECK, SCHEMATIC, "sf_hot", tmp_path / "run")
    text = path.read_text()
    assert ".lib cornerMOSlv.lib mos_sf" in text and ".lib cornerMOShv.lib mos_sf" in text
    assert ".temp 125" in text
    assert "../signoff/hard11t.spice" not in text


@pytest.mark.parametrize("cut", [".include ../signoff/hard11t.spice", ".lib cornerMOShv.lib mos_tt",
                                 ".param vdd=1.2 vpp=2.4 vnn=-1.5"])
def test_deck_copy_refuses_a_deck_without_its_set_up(tmp_path, cut):
    text = WRITE_DECK.read_text()
    assert cut in text
    deck = tmp_path / "write.sp"
    deck.write_text(text.replace(cut, "* removed"))
    with pytest.raises(ngspice.SimError, match="needs the two kit"):
        ngspice.prepare(deck, SCHEMATIC, "tt", tmp_path / "run")


def test_deck_copy_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(ngspice.SimError, match="unknown corner nokit"):
        ngspice.prepare(WRITE_DECK, SCHEMATIC, "nokit", tmp_path / "run")
