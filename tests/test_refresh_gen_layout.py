import dataclasses
import fnmatch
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
THICK_GROUPS = ("rf_out", "rfb_out", "shifter_*", "driver_*", "sense_rf")
db = prims.db


def scaled(patterns, factor):
    """today's device list with every width in the matching groups multiplied by factor"""
    sizes = refresh_gen.load(SIZES)
    for name, group in sizes.items():
        if any(fnmatch.fnmatch(name, pattern) for pattern in patterns):
            for key in group:
                if key.startswith("w"):
                    group[key] = round(group[key] * factor, 6)
    return refresh_gen.devices(sizes)


@pytest.fixture(scope="module")
def devices():
    return refresh_gen.devices(refresh_gen.load(SIZES))


@pytest.fixture(scope="module")
def doubled():
    return scaled(THICK_GROUPS, 2)


# today's list as planned, the doubled thick groups as planned, and today's list in two isolboxes
# and three rf bands, which puts two rails on VNN and on VPP
DRAWINGS = {"today": (False, {}), "doubled": (True, {}), "split": (False, {"rf_bands": 3, "rfb_bands": 2})}


@pytest.fixture(scope="module", params=list(DRAWINGS))
def drawn(request, tmp_path_factory):
    thick, counts = DRAWINGS[request.param]
    devices = scaled(THICK_GROUPS, 2) if thick else refresh_gen.devices(refresh_gen.load(SIZES))
    out = tmp_path_factory.mktemp(request.param) / "refresh_gen.gds"
    if not thick and not counts:
        recipe.build(SIZES, out)
    else:
        ring, _ = recipe.draw(devices, **counts)
        ring.canvas.layout.write(str(out))
    layout = db.Layout()
    layout.read(str(out))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["refresh_gen"]
    return devices, layout, tops[0]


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


def test_every_device_drawn_once(drawn):
    devices, layout, top = drawn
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


def test_wells(drawn):
    """The n-wells apart from the rings' VDD well hold exactly the rf pmos, and the isolated p-wells
    exactly the rfb nmos."""
    devices, layout, top = drawn
    found = texts(layout, top)
    wells = region(layout, top, "NWell")
    vdd = well_at(wells, found["VDD"][1])
    others = wells - vdd
    well_at(others, found["VPP"][1])
    placed = transistors(layout, top)
    inside = [model for model, _, _, area in placed if (area - others).is_empty()]
    assert Counter(inside) == Counter(device.model for device in devices
                                      if device.domain == "rf" and kit.device(device.model)["type"] == "p")

    pockets = region(layout, top, "nBuLay") - wells
    well_at(pockets, found["VNN"][1])
    inside = [model for model, _, _, area in placed if (area - pockets).is_empty()]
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


def bands(found):
    return Counter(band.domain for band in found.bands)


def test_width_limit(devices, monkeypatch):
    # today's plan at exactly its width, then just under it with its band counts held
    today = recipe.plan(devices)
    counts = bands(today)
    held = {"logic_bands": counts["logic"], "rf_bands": counts["rf"], "rfb_bands": counts["rfb"]}
    monkeypatch.setattr(recipe, "MAX_WIDTH", today.width)
    found = recipe.plan(devices)
    assert found.width == today.width and bands(found) == counts
    monkeypatch.setattr(recipe, "MAX_WIDTH", round(today.width - 0.005, 6))
    with pytest.raises(recipe.LayoutError, match="beyond"):
        recipe.plan(devices, **held)

    # left free, the rf domain, which is the widest, takes a second band
    found = recipe.plan(devices)
    assert found.width <= recipe.MAX_WIDTH
    assert bands(found) == dict(counts, rf=2)


def test_widest_domain_split():
    # wider rfb devices leave the rfb domain the widest, so it takes the second band
    found = recipe.plan(scaled(("rfb_out", "shifter_down*", "driver_down"), 2.5))
    assert found.width <= recipe.MAX_WIDTH
    assert bands(found)["rfb"] == 2 and bands(found)["rf"] == 1


def test_doubled_thick_devices_fit(doubled):
    with pytest.raises(recipe.LayoutError, match="beyond"):
        recipe.plan(doubled, rf_bands=1, rfb_bands=1)
    found = recipe.plan(doubled)
    assert found.width <= recipe.MAX_WIDTH
    assert bands(found)["rf"] > 1 or bands(found)["rfb"] > 1


def test_nothing_fits(devices, monkeypatch):
    monkeypatch.setattr(recipe, "MAX_WIDTH", 10.0)
    with pytest.raises(recipe.LayoutError, match="beyond"):
        recipe.plan(devices)


def test_rails_joined(devices):
    found = recipe.plan(devices, rf_bands=3, rfb_bands=2)
    assert len(found.pockets) == 2
    for net in ("VNN", "VPP"):
        rails = [y for y, name in found.rails if name == net]
        assert len(rails) == 2, net
        assert sorted(found.spines[net][2]) == rails, net


@pytest.mark.parametrize("counts, message", [
    ({"logic_bands": 2}, "logic bands"),
    ({"logic_bands": 99}, "logic bands"),
    ({"rf_bands": 0}, "0 rf bands"),
    ({"rfb_bands": 99}, "99 rfb bands"),
    # the rfback group holds only an nmos among the rf devices
    ({"rf_bands": 6}, "each hold an nmos and a pmos"),
])
def test_band_count_refused(devices, counts, message):
    with pytest.raises(recipe.LayoutError, match=message):
        recipe.plan(devices, **counts)


def test_split_keeps_whole_bands():
    widths = {"a": 1.0, "b": 5.0, "c": 1.0}
    assert recipe._split(list(widths), widths, 2) == [["a"], ["b", "c"]]
    assert recipe._split(list(widths), widths, 2, lambda start, end: start != 1) == [["a", "b"], ["c"]]
    assert recipe._split(list(widths), widths, 3, lambda start, end: end - start > 1) is None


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
