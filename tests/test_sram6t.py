from pathlib import Path

import pytest

from virsel import netlist, prims, sizes, tile
from virsel.cells import sram6t

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sram6t.json"
CASES = Path(__file__).resolve().parent / "cases" / "sizes"

# device: drain, gate, source, body
DEVICES = {
    "M1": ("BL", "WL", "d", "VSS"),
    "M2": ("BLB", "WL", "db", "VSS"),
    "M3": ("d", "db", "VDD", "VDD"),
    "M4": ("d", "db", "VSS", "VSS"),
    "M5": ("db", "d", "VDD", "VDD"),
    "M6": ("db", "d", "VSS", "VSS"),
}


def test_netlist_devices_and_ports():
    text = netlist.sram6t(SIZES)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0] == ".subckt sram6t BL BLB WL VDD VSS" and lines[-1] == ".ends sram6t"
    found = {}
    for line in lines[1:-1]:
        fields = line.split()
        found[fields[0][1:]] = tuple(fields[1:5])
        assert fields[5].startswith("sg13_lv_"), line
        assert not any(field.startswith("m=") for field in fields), line
    assert found == DEVICES


def test_committed_schematic():
    committed = (ROOT / "signoff" / "sram6t.spice").read_text()
    assert committed == netlist.render("sram6t", "sizes/sram6t.json")


def test_sizes_are_the_peers_own():
    devices = sizes.load(SIZES, "sram6t")
    assert list(devices) == list(sizes.SRAM6T)
    # read stability: pull-down over access 1.5; writability: the pull-up at the access width and longer
    assert devices["M4"]["w"] / devices["M1"]["w"] == pytest.approx(1.5)
    assert devices["M3"]["w"] == devices["M1"]["w"] and devices["M3"]["l"] > devices["M1"]["l"]


@pytest.mark.parametrize("path, cell, message", [
    (SIZES, "hard11t", "holds the sizes of 'sram6t', not of 'hard11t'"),
    (ROOT / "sizes" / "default.json", "sram6t", "holds the sizes of 'hard11t', not of 'sram6t'"),
    (SIZES, "nokit", "no cell 'nokit'"),
    (CASES / "sram6t_pmos_access.json", "sram6t", "M1: sg13_lv_pmos has the wrong polarity"),
])
def test_sizes_refused(path, cell, message):
    with pytest.raises(sizes.SizeError) as error:
        sizes.load(path, cell)
    assert message in str(error.value)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("sram6t") / "sram6t.gds"
    sram6t.build(SIZES, out)
    layout = prims.db.Layout()
    layout.read(str(out))
    return layout, layout.cell("sram6t")


def test_layout_labels_and_devices(drawn):
    layout, cell = drawn
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    assert found["BL"] == found["BLB"] == prims.LAYERS["Metal3.text"]
    assert found["WL"] == found["d"] == found["db"] == prims.LAYERS["Metal2.text"]
    assert found["VDD"] == found["VSS"] == prims.LAYERS["Metal1.text"]
    placed = sorted(layout.cell(inst.cell_index).name.split("$")[0] for inst in cell.each_inst())
    assert placed == ["nmos", "nmos", "nmos", "pmos"]
    thick = layout.find_layer(*prims.LAYERS["ThickGateOx"])
    assert thick is None or cell.begin_shapes_rec(thick).at_end()


def test_layout_boundary(drawn):
    _, cell = drawn
    x1, y1, x2, y2 = tile.boundary(cell)
    assert (x1, y1, y2) == (0.0, 0.0, pytest.approx(sram6t.HEIGHT))
    assert x2 == pytest.approx(3.86)


@pytest.mark.parametrize("case, message", [
    ("sram6t_wide_pullup", "M3: 0.4 um is outside the 0.3 um"),
    ("sram6t_unequal_access", "M1 and M2: the access devices"),
    ("sram6t_long_pullup", "M3 and M5: length 0.3 um is outside the 0.13 to 0.26 um"),
    ("sram6t_narrow_access", "M1: 0.2 um is outside the 0.3 to 0.6 um"),
])
def test_layout_refuses(tmp_path, case, message):
    out = tmp_path / "sram6t.gds"
    assert sram6t.main(["--sizes", str(CASES / f"{case}.json"), "--out", str(out)]) == 2
    assert not out.exists()
    with pytest.raises(sram6t.LayoutError) as error:
        sram6t.draw(sizes.load(CASES / f"{case}.json", "sram6t"))
    assert message in str(error.value)
