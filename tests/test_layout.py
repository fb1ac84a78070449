import json
import subprocess
import sys
from pathlib import Path

import pytest

from virsel import prims, sizes, tile
from virsel.cells import hard11t

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "sizes" / "default.json"
PORTS = {"BL", "WL", "WLB", "RF", "RFB", "WCT", "VDD", "VSS"}
INNER = {"d", "db", "a1", "a2"}
# the specification's row 6, against the boundary, which is the array pitch
AREA_LIMIT = 25.0


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("hard11t") / "hard11t.gds"
    hard11t.build(DEFAULT, out)
    layout = prims.db.Layout()
    layout.read(str(out))
    return out, layout, layout.cell("hard11t")


def texts(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found


def test_labels_in_top_cell(drawn):
    _, layout, cell = drawn
    found = texts(layout, cell)
    assert PORTS | INNER <= set(found)
    metal_text = {prims.LAYERS[f"Metal{n}.text"] for n in (1, 2, 3)}
    assert all(found[name] in metal_text for name in PORTS | INNER)


def test_port_layers(drawn):
    _, layout, cell = drawn
    found = texts(layout, cell)
    assert found["BL"] == found["WCT"] == found["RF"] == found["RFB"] == prims.LAYERS["Metal3.text"]
    assert found["WL"] == found["WLB"] == prims.LAYERS["Metal2.text"]
    assert found["VDD"] == found["VSS"] == prims.LAYERS["Metal1.text"]


def test_devices_placed(drawn):
    _, layout, cell = drawn
    placed = sorted(layout.cell(inst.cell_index).name.split("$")[0] for inst in cell.each_inst())
    assert placed == ["nmos", "nmos", "nmosHV", "pmos", "pmos", "pmosHV"]


def test_thick_oxide_covers_only_refresh_devices(drawn):
    _, layout, cell = drawn
    tgo = prims.db.Region(cell.begin_shapes_rec(layout.find_layer(*prims.LAYERS["ThickGateOx"]))).merged()
    activ = layout.find_layer(*prims.LAYERS["Activ"])
    for inst in cell.each_inst():
        name = layout.cell(inst.cell_index).name.split("$")[0]
        region = prims.db.Region(layout.cell(inst.cell_index).begin_shapes_rec(activ)).transformed(inst.cplx_trans)
        if name.endswith("HV"):
            assert (region - tgo).is_empty(), name
        else:
            assert region.interacting(tgo).is_empty(), name


def test_boundary_area(drawn):
    _, _, cell = drawn
    x1, y1, x2, y2 = tile.boundary(cell)
    assert (x1, y1) == (0.0, 0.0)
    assert (x2, y2) == (pytest.approx(hard11t.WIDTH), pytest.approx(hard11t.HEIGHT))
    assert (x2 - x1) * (y2 - y1) <= AREA_LIMIT


NSTRIP = ("M4", "M11", "M10", "M7")


def sizing(m1, nstrip, pair_a, m6, m8w, m8l, m5w):
    changes = [("M1", "w", m1), ("M2", "w", pair_a), ("M3", "w", pair_a), ("M6", "w", m6),
               ("M9", "w", f"{2 * float(m6[:-1]):g}u"), ("M8", "w", m8w), ("M8", "l", m8l), ("M5", "w", m5w)]
    return changes + [(name, "w", nstrip) for name in NSTRIP]


# ends of the floorplan's range, the first design's sizes, the restore fault's M8, and odd 5 nm steps
SIZINGS = {
    "default": [],
    "low": sizing("0.3u", "0.75u", "0.3u", "0.4u", "0.3u", "0.45u", "0.3u"),
    "high": sizing("1.2u", "1.2u", "0.5u", "0.5u", "1.0u", "0.5u", "0.6u"),
    "first_design": sizing("0.9u", "0.9u", "0.5u", "0.5u", "0.7u", "0.45u", "0.3u"),
    "mixed_nmos_low": sizing("1.2u", "0.75u", "0.3u", "0.5u", "1.0u", "0.45u", "0.3u"),
    "mixed_nmos_high": sizing("0.3u", "1.2u", "0.5u", "0.4u", "0.3u", "0.5u", "0.6u"),
    "odd_steps": sizing("0.605u", "0.805u", "0.405u", "0.455u", "0.505u", "0.475u", "0.455u"),
}
SIZING_PITCH = 30.0


def kit_drc(gds, run):
    deck = Path(prims.kit_klayout()) / "tech" / "drc" / "run_drc.py"
    result = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--run_dir={run}", "--no_density",
                             "--mp=2"], capture_output=True, text=True, timeout=900)
    # with --mp the deck logs a table that crashed and merges the others
    assert "generated an exception" not in result.stderr, result.stderr[-2000:]
    assert result.returncode in (0, 1), result.stderr[-2000:]
    reports = list(Path(run).glob("*_full.lyrdb"))
    assert len(reports) == 1, "the kit's DRC wrote no report"
    import klayout.rdb as rdb

    report = rdb.ReportDatabase("")
    report.load(str(reports[0]))
    found = [(report.category_by_id(item.category_id()).name(), report.cell_by_id(item.cell_id()).name())
             for item in report.each_item()]
    assert (result.returncode == 1) == bool(found), f"the kit's DRC exited {result.returncode} with {len(found)} items"
    return found


def test_floorplan_range_is_clean(tmp_path):
    # each layout lives only as long as its canvas
    canvases, drawn = [], {}
    for name, changes in SIZINGS.items():
        folder = tmp_path / name
        folder.mkdir()
        canvases.append(hard11t.draw(write_sizes(folder, changes), name=f"hard11t_{name}"))
        drawn[name] = tile.mirror_array(canvases[-1].cell, 3, 3)

    # odd gate lengths put the middle of a stack's gates off the grid
    for name, model, length in (("stack_l0.135", "sg13_lv_nmos", "0.135"), ("stack_hv_l0.455", "sg13_hv_nmos", "0.455")):
        canvases.append(prims.stack(model, ["0.6", "0.6"], l=length).canvas)
        drawn[name] = canvases[-1].cell

    layout = prims.db.Layout()
    layout.dbu = prims.DBU
    top = layout.create_cell("hard11t_sizings")
    owner = {}
    for index, (name, cell) in enumerate(drawn.items()):
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        for cell_index in [copy.cell_index(), *copy.called_cells()]:
            owner[layout.cell(cell_index).name] = name
        offset = int(round(index * SIZING_PITCH / prims.DBU))
        top.insert(prims.db.CellInstArray(copy.cell_index(), prims.db.Trans(offset, 0)))
    gds = tmp_path / "hard11t_sizings.gds"
    top.write(str(gds))

    failed = {}
    for category, cell in kit_drc(gds, tmp_path / "drc"):
        failed.setdefault(owner.get(cell, f"cell {cell}"), set()).add(category)
    assert not failed, "violations: " + "; ".join(
        f"{where}: {', '.join(sorted(categories))}" for where, categories in sorted(failed.items()))


def write_sizes(tmp_path, changes):
    data = json.loads(DEFAULT.read_text())
    for name, key, value in changes:
        data["devices"][name][key] = value
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return sizes.load(path)


@pytest.mark.parametrize("changes", [
    [("M1", "w", "0.3u")],
    [("M1", "w", "1.2u")],
    [(m, "w", "0.75u") for m in ("M4", "M11", "M10", "M7")],
    [("M2", "w", "0.5u"), ("M3", "w", "0.5u")],
    [("M6", "w", "0.4u"), ("M9", "w", "0.8u")],
    [("M8", "w", "0.3u"), ("M8", "l", "0.5u")],
    [("M5", "w", "0.3u")],
])
def test_floorplan_holds_its_limits(tmp_path, changes):
    hard11t.check(write_sizes(tmp_path, changes))


@pytest.mark.parametrize("changes, message", [
    ([("M1", "w", "1.21u")], "M1: 1.21 um"),
    ([(m, "w", "1.21u") for m in ("M4", "M11", "M10", "M7")], "M4, M11, M10 and M7: 1.21 um"),
    ([(m, "w", "0.74u") for m in ("M4", "M11", "M10", "M7")], "M4, M11, M10 and M7: 0.74 um"),
    ([("M2", "w", "0.51u"), ("M3", "w", "0.51u")], "M2 and M3: 0.51 um"),
    ([("M6", "w", "0.39u"), ("M9", "w", "0.78u")], "M9 and M6: 0.39 um"),
    ([("M8", "w", "1.01u")], "M8 width: 1.01 um"),
    ([("M8", "l", "0.51u")], "M8 length: 0.51 um"),
    ([("M5", "w", "0.61u")], "M5 width: 0.61 um"),
    ([("M5", "l", "0.45u")], "M5 length: 0.45 um"),
    ([("M4", "w", "0.8u")], "must be equal"),
    ([("M11", "w", "0.8u")], "must be equal"),
    ([("M3", "w", "0.4u")], "M2 and M3 share diffusion"),
    ([("M9", "fingers", 1)], "two fingers"),
    ([("M7", "fingers", 3), ("M7", "w", "2.7u")], "one finger"),
    ([("M10", "l", "0.15u")], "l = 0.13 um"),
])
def test_floorplan_refuses(tmp_path, changes, message):
    devices = write_sizes(tmp_path, changes)
    with pytest.raises(hard11t.LayoutError, match=message):
        hard11t.check(devices)


def test_refused_sizes_write_nothing(tmp_path):
    path = tmp_path / "sizes.json"
    data = json.loads(DEFAULT.read_text())
    data["devices"]["M1"]["w"] = "1.25u"
    path.write_text(json.dumps(data))
    out = tmp_path / "out" / "hard11t.gds"
    assert hard11t.main(["--sizes", str(path), "--out", str(out)]) == 2
    assert not out.parent.exists()
