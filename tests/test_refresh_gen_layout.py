import dataclasses
import json
from collections import Counter
from pathlib import Path

import pytest

from virsel import kit, prims, refresh_gen
from virsel.cells import refresh_gen as recipe

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "refresh_gen.json"
PCELLS = {info["pcell"]: model for model, info in kit.DEVICES.items()}
METAL_TEXT = {prims.LAYERS[f"Metal{n}.text"] for n in (1, 2, 3)}
LAYERS = dict(prims.LAYERS, nBuLay=(32, 0))
db = prims.db


@pytest.fixture(scope="module")
def devices():
    return refresh_gen.devices(refresh_gen.load(SIZES))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("refresh_gen") / "refresh_gen.gds"
    recipe.build(SIZES, out)
    layout = db.Layout()
    layout.read(str(out))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["refresh_gen"]
    return out, layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged()


def transistors(layout, top):
    """(model, w, l, Activ) of every kit transistor, from its instance's drawn gates"""
    activ, poly = layout.find_layer(1, 0), layout.find_layer(5, 0)
    found = []
    for item in top.begin_instances_rec():
        cell = layout.cell(item.inst_cell().cell_index())
        model = PCELLS.get(cell.name.split("$")[0])
        if model is None:
            continue
        area = db.Region(cell.begin_shapes_rec(activ)).merged()
        gates = db.Region(cell.begin_shapes_rec(poly)).merged() & area
        finger = area.bbox().height() * prims.DBU
        length = min(gate.bbox().width() for gate in gates.each()) * prims.DBU
        placed = area.transformed(item.trans() * item.inst_trans())
        found.append((model, round(finger * gates.count(), 6), round(length, 6), placed))
    return found


def texts(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = ((info.layer, info.datatype), shape.text.trans.disp)
    return found


def test_every_device_drawn_once(drawn, devices):
    _, layout, top = drawn
    found = Counter((model, w, l) for model, w, l, _ in transistors(layout, top))
    wanted = Counter((device.model, device.w, device.l) for device in devices)
    assert found == wanted


def test_ports_and_probes_on_metal_in_top_cell(drawn):
    _, layout, top = drawn
    found = texts(layout, top)
    for name in refresh_gen.PORTS + recipe.PROBES:
        assert name in found, name
        assert found[name][0] in METAL_TEXT, name


def test_thick_oxide_covers_only_thick_devices(drawn):
    _, layout, top = drawn
    oxide = region(layout, top, "ThickGateOx")
    for model, _, _, placed in transistors(layout, top):
        if kit.device(model)["thick"]:
            assert (placed - oxide).is_empty(), model
        else:
            assert placed.interacting(oxide).is_empty(), model


def well_at(wells, point):
    hits = [well for well in wells.each() if well.inside(db.Point(point.x, point.y))]
    assert len(hits) == 1
    return db.Region(hits[0])


def test_wells(drawn, devices):
    """VPP's well holds exactly the rf pmos and none of VDD's; the isolated p-well exactly the rfb nmos."""
    _, layout, top = drawn
    found = texts(layout, top)
    wells = region(layout, top, "NWell")
    vpp = well_at(wells, found["VPP"][1])
    vdd = well_at(wells, found["VDD"][1])
    assert (vpp & vdd).is_empty()
    placed = transistors(layout, top)
    inside = [model for model, _, _, area in placed if (area - vpp).is_empty()]
    assert Counter(inside) == Counter(device.model for device in devices
                                      if device.domain == "rf" and kit.device(device.model)["type"] == "p")

    isolated = region(layout, top, "nBuLay") - wells
    pocket = well_at(isolated, found["VNN"][1])
    inside = [model for model, _, _, area in placed if (area - pocket).is_empty()]
    assert Counter(inside) == Counter(device.model for device in devices
                                      if device.domain == "rfb" and kit.device(device.model)["type"] == "n")


@pytest.mark.parametrize("width, limit, count", [
    (8.0, 4.0, 2),
    (8.0, 3.0, 4),  # 2.667 um is off the 5 nm grid
    (8.01, 4.0, 3),
    (0.3, 4.0, 1),
    (0.5, 0.2, 5),  # 0.167 um is off the grid, 0.125 um under 0.3 um is off the 10 nm grid
])
def test_fingers(width, limit, count):
    assert recipe.fingers(width, limit) == count


def test_fingers_refused():
    # 8.005 um is 1601 grid steps, a prime, so only 1601 fingers divide it evenly
    with pytest.raises(recipe.LayoutError, match="no equal fingers"):
        recipe.fingers(8.005, 4.0)


def swap(devices, name, **changes):
    return [dataclasses.replace(device, **changes) if device.name == name else device for device in devices]


@pytest.mark.parametrize("name, changes, message", [
    ("rf_step2", {"body": "VDD"}, "body VDD"),
    ("rfb_release", {"body": "VPP"}, "body VPP"),
    ("wctb_n", {"model": "sg13_hv_nmos", "l": 0.45}, "thin-oxide"),
    ("rf_release", {"model": "sg13_lv_nmos", "l": 0.13}, "thick-oxide"),
    ("rf_release", {"source": "VNN"}, "below 0 V"),
    ("wctb_n", {"drain": "RFB"}, "below 0 V"),
    ("wctb_n", {"domain": "boost"}, "unknown domain"),
])
def test_refuses(devices, name, changes, message):
    with pytest.raises(recipe.LayoutError, match=message):
        recipe.plan(swap(devices, name, **changes))


def test_width_limit(devices, monkeypatch):
    # the narrowest plan over every band count the planner may try
    narrowest = float("inf")
    for count in range(1, 200, 2):
        try:
            narrowest = min(narrowest, recipe._plan(devices, count).width)
        except recipe.LayoutError:
            break
    monkeypatch.setattr(recipe, "MAX_WIDTH", narrowest)
    assert recipe.plan(devices).width == narrowest
    monkeypatch.setattr(recipe, "MAX_WIDTH", round(narrowest - 0.005, 6))
    with pytest.raises(recipe.LayoutError, match="beyond"):
        recipe.plan(devices)


@pytest.mark.parametrize("count", [2, 99])
def test_band_count_refused(devices, count):
    with pytest.raises(recipe.LayoutError, match="logic bands"):
        recipe.plan(devices, logic_bands=count)


def test_logic_bands_balanced(devices):
    found = recipe.plan(devices)
    lengths = [max(row.right for row in (band.n, band.p)) for band in found.bands if band.domain == "logic"]
    assert len(lengths) % 2 == 1
    assert max(lengths) - min(lengths) < 0.5 * max(lengths)


def test_bad_sizes_fail(tmp_path):
    assert recipe.main(["--sizes", str(tmp_path / "missing.json"), "--out", str(tmp_path / "a.gds")]) == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert recipe.main(["--sizes", str(garbled), "--out", str(tmp_path / "b.gds")]) == 2
    data = json.loads(SIZES.read_text())
    del data["groups"]["rf_out"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    assert recipe.main(["--sizes", str(short), "--out", str(tmp_path / "c.gds")]) == 2
    assert not any(tmp_path.glob("*.gds"))
