from pathlib import Path

import pytest

from test_layout import kit_drc
from test_layout import texts as layout_texts
from virsel import cli, kit, prims, sizes
from virsel.cells import hard11t

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "sizes" / "default.json"
db = prims.db
PITCH = 5.0
WELLS = {"n": "NWell", "p": "pSD"}


def island():
    """A lone n-well tap 0.26 um inside its boundary, too far in for the ring to merge with."""
    canvas = prims.Canvas("island")
    prims._tap(canvas, "n", 0.5, 1.3, 0.9)
    canvas.boundary(0.0, 0.0, 1.8, 1.8)
    return canvas


@pytest.fixture(scope="module")
def cell():
    return hard11t.draw(sizes.load(DEFAULT))


@pytest.fixture(scope="module")
def rings(cell):
    hv_nmos = prims.device("sg13_hv_nmos", "0.6", l="0.45")
    return {
        "hard11t": prims.tapring(cell),
        "hard11t_n": prims.tapring(cell, "n"),
        "hard11t_p": prims.tapring(cell, "p"),
        "hard11t_gap": prims.tapring(cell, gap="0.5"),
        "hv_nmos": prims.tapring(hv_nmos),
        "hv_nmos_n": prims.tapring(hv_nmos, "n"),
        "hv_nmos_p": prims.tapring(hv_nmos, "p"),
        "lv_pmos": prims.tapring(prims.device("sg13_lv_pmos", "0.6")),
        "hv_pmos": prims.tapring(prims.device("sg13_hv_pmos", "0.6", l="0.45")),
        "hv_tgate": prims.tapring(prims.tgate("0.6", l="0.45", n="sg13_hv_nmos", p="sg13_hv_pmos")),
        "island": prims.tapring(island()),
        "twice": prims.tapring(prims.tapring(cell, "n"), "p"),
    }


# one rule of the ring drawn 5 nm short, and the kit's rule that must then fail
SHORT = {
    "short_apart": ("NWELL_APART", 1.795, "island", "n", "NW.b1"),
    "short_ntap": ("NWELL_OVER_NTAP", 0.235, "hv_nmos", "n", "NW.e"),
    "short_ptap": ("NWELL_TO_PTAP", 0.235, "hv_nmos", "both", "NW.f"),
    "short_psd": ("PSD_OVER_PTAP", 0.025, "hv_nmos", "p", "pSD.c1"),
}


@pytest.fixture(scope="module")
def short():
    sources = {"island": island(), "hv_nmos": prims.device("sg13_hv_nmos", "0.6", l="0.45")}
    drawn = {}
    for name, (constant, value, source, kind, _) in SHORT.items():
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(prims, constant, value)
            drawn[name] = prims.tapring(sources[source], kind)
    return drawn


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("written")
    hard11t.build(DEFAULT, folder / "hard11t.gds")
    assert cli.main(["prim", "tapring", "--around", str(folder / "hard11t.gds")]) == 0
    return folder / "hard11t_tapring.gds"


def flat(ring, layer):
    index = ring.canvas.layout.find_layer(*prims.LAYERS[layer])
    return db.Region(ring.cell.begin_shapes_rec(index)).merged()


def top(ring, layer):
    return db.Region(ring.cell.shapes(ring.canvas.layer(layer))).merged()


def texts(cell):
    return layout_texts(cell.layout(), cell)


def inner(ring):
    (child,) = list(ring.cell.each_inst())
    return ring.canvas.layout.cell(child.cell_index).bbox()


def dbu(value):
    return int(round(value / prims.DBU))


def hole(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def um(box):
    return tuple(round(value * prims.DBU, 6) for value in (box.left, box.bottom, box.right, box.top))


def test_kit_drc(rings, short, written, tmp_path):
    layout = db.Layout()
    layout.dbu = prims.DBU
    side = layout.create_cell("tapring_cases")
    file = db.Layout()
    file.read(str(written))
    cases = {**{name: ring.cell for name, ring in rings.items()},
             **{name: ring.cell for name, ring in short.items()}, "written": file.top_cell()}
    owner = {}
    x = 0
    for name, source in cases.items():
        copy = layout.create_cell(name)
        copy.copy_tree(source)
        for index in [copy.cell_index(), *copy.called_cells()]:
            owner[layout.cell(index).name] = name
        box = copy.bbox()
        side.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + dbu(PITCH)
    gds = tmp_path / "tapring_cases.gds"
    side.write(str(gds))

    failed = {}
    for category, cell_name in kit_drc(gds, tmp_path / "drc"):
        failed.setdefault(owner.get(cell_name, f"cell {cell_name}"), set()).add(category)
    expected = {name: {rule} for name, (*_, rule) in SHORT.items()}
    assert failed == expected


@pytest.mark.parametrize("name, kinds", [
    ("hard11t", "np"), ("hard11t_n", "n"), ("hard11t_p", "p"), ("hv_nmos", "np"), ("island", "np"),
])
def test_rings_closed_round_the_cell(rings, name, kinds):
    ring = rings[name]
    for kind in "np":
        well = top(ring, WELLS[kind])
        for layer in ("Activ", "Metal1"):
            polygons = list(top(ring, layer).inside(well).each())
            if kind not in kinds:
                assert polygons == [], (kind, layer)
                continue
            assert len(polygons) == 1, (kind, layer)
            assert polygons[0].holes() == 1, (kind, layer)
            assert inner(ring).inside(hole(polygons[0])), (kind, layer)


@pytest.mark.parametrize("name", ["hard11t", "hard11t_gap", "hv_nmos", "lv_pmos"])
def test_contacts_all_round(rings, name):
    ring = rings[name]
    cont = top(ring, "Cont")
    for kind in "np":
        activ = top(ring, "Activ").inside(top(ring, WELLS[kind]))
        assert not (activ & cont).is_empty()
        assert (activ - cont.sized(dbu(0.2))).is_empty(), kind


def test_cell_placed_unchanged(cell, rings):
    ring = rings["hard11t"]
    (child,) = list(ring.cell.each_inst())
    assert child.trans == db.Trans() and ring.canvas.layout.cell(child.cell_index).name == "hard11t"
    for layer in prims.LAYERS:
        index = cell.layout.find_layer(*prims.LAYERS[layer])
        original = db.Region() if index is None else db.Region(cell.cell.begin_shapes_rec(index))
        placed = db.Region(ring.canvas.layout.cell(child.cell_index).begin_shapes_rec(ring.canvas.layer(layer)))
        assert (original ^ placed).is_empty(), layer


@pytest.mark.parametrize("name, ports", [
    ("hard11t", {"VDD", "VSS"}), ("hard11t_n", {"VDD"}), ("hard11t_p", {"VSS"}),
])
def test_names_ports_and_labels(rings, name, ports):
    ring = rings[name]
    assert ring.name == ring.cell.name == "hard11t_tapring"
    assert set(ring.ports) == ports
    assert set(texts(ring.cell)) == ports
    assert all(found == prims.LAYERS["Metal1.text"] for found in texts(ring.cell).values())
    pins = top(ring, "Metal1.pin")
    assert pins.count() == len(ports) and (pins - top(ring, "Metal1")).is_empty()
    assert top(ring, "prBoundary").bbox() == ring.cell.bbox()


# hard11t's n-well reaches its box on three sides, the devices' on two
@pytest.mark.parametrize("name", ["hard11t", "hard11t_n", "lv_pmos", "hv_pmos", "hv_tgate"])
def test_nwell_merged_with_the_cell(rings, name):
    ring = rings[name]
    (child,) = list(ring.cell.each_inst())
    wells = db.Region(ring.canvas.layout.cell(child.cell_index).begin_shapes_rec(ring.canvas.layer("NWell")))
    assert not wells.is_empty()
    assert flat(ring, "NWell").count() == 1


def test_clearances(rings):
    # the n ring's NWell 0.62 from the cell's box, a p ring alone 0.43 with its Activ
    box = inner(rings["hv_nmos"])
    assert um(top(rings["hv_nmos_n"], "NWell").bbox()) == um(box.enlarged(dbu(1.4)))
    (frame,) = top(rings["hv_nmos_n"], "NWell").each()
    assert um(hole(frame)) == um(box.enlarged(dbu(0.62)))
    assert um(top(rings["hv_nmos_p"], "Activ").bbox()) == um(box.enlarged(dbu(0.73)))

    # a gap moves both rings out
    wide, narrow = top(rings["hard11t_gap"], "prBoundary").bbox(), top(rings["hard11t"], "prBoundary").bbox()
    assert um(wide) == um(narrow.enlarged(dbu(0.5)))


def test_lone_well_kept_apart(rings):
    ring = rings["island"]
    wells = list(flat(ring, "NWell").each())
    assert len(wells) == 2
    lone, frame = sorted(wells, key=lambda polygon: polygon.area())
    edge, box = hole(frame), lone.bbox()
    gaps = (box.left - edge.left, box.bottom - edge.bottom, edge.right - box.right, edge.top - box.top)
    assert min(gaps) == dbu(1.8)


@pytest.mark.parametrize("call, message", [
    (lambda cell: prims.tapring(cell, "nokit"), "unknown kind 'nokit'"),
    (lambda cell: prims.tapring(cell, gap="-0.1"), "-0.1 um is negative"),
    (lambda cell: prims.tapring(cell, gap="0.123"), "off the kit's 5 nm grid"),
    (lambda cell: prims.tapring(cell, gap="wide"), "cannot read 'wide'"),
    (lambda cell: prims.tapring("hard11t.gds"), "can't wrap a str"),
    (lambda cell: prims.tapring(prims.Canvas("empty")), "empty holds no shapes"),
])
def test_refusals(cell, call, message):
    with pytest.raises(kit.KitError, match=message):
        call(cell)


# the command

def refused(capsys, tmp_path, argv, message):
    before = sorted(tmp_path.rglob("*"))
    out = tmp_path / "out"
    assert cli.main(["prim", "tapring", *argv, "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("virsel: error: ") and message in captured.err
    assert sorted(tmp_path.rglob("*")) == before


def layout_file(path, names):
    layout = db.Layout()
    layout.dbu = prims.DBU
    for name in names:
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_refuses_a_missing_file(capsys, tmp_path):
    refused(capsys, tmp_path, ["--around", str(tmp_path / "nothing.gds")], "nothing.gds: no such file")


def test_refuses_a_folder(capsys, tmp_path):
    (tmp_path / "folder.gds").mkdir()
    refused(capsys, tmp_path, ["--around", str(tmp_path / "folder.gds")], "folder.gds: not a file")


def test_refuses_a_garbled_file(capsys, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    refused(capsys, tmp_path, ["--around", str(tmp_path / "garbled.gds")], "not a layout that KLayout can read")


def test_refuses_no_top_cell(capsys, tmp_path):
    layout_file(tmp_path / "empty.gds", [])
    refused(capsys, tmp_path, ["--around", str(tmp_path / "empty.gds")], "the layout has no top cell")


def test_refuses_two_top_cells(capsys, tmp_path):
    layout_file(tmp_path / "two.gds", ["first", "second"])
    refused(capsys, tmp_path, ["--around", str(tmp_path / "two.gds")], "2 top cells (first, second)")


def test_refuses_an_empty_top_cell(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("bare")
    layout.write(str(tmp_path / "bare.gds"))
    refused(capsys, tmp_path, ["--around", str(tmp_path / "bare.gds")], "bare holds no shapes to wrap")


def test_refuses_an_unknown_kind(capsys, tmp_path):
    layout_file(tmp_path / "one.gds", ["one"])
    refused(capsys, tmp_path, ["--around", str(tmp_path / "one.gds"), "--kind", "nokit"],
            "--kind 'nokit': the kinds are both, n, p")


def test_refuses_to_write_over_its_input(capsys, tmp_path):
    source = layout_file(tmp_path / "one_tapring.gds", ["one"])
    data = source.read_bytes()
    assert cli.main(["prim", "tapring", "--around", str(source)]) == 2
    assert "would be written over the input" in capsys.readouterr().err
    assert source.read_bytes() == data and list(tmp_path.iterdir()) == [source]


def test_written_beside_the_input(capsys, written):
    assert sorted(path.name for path in written.parent.iterdir()) == ["hard11t.gds", "hard11t_tapring.gds"]
    layout = db.Layout()
    layout.read(str(written))
    (ringed,) = layout.top_cells()
    assert ringed.name == "hard11t_tapring"
    assert texts(ringed) == {"VDD": prims.LAYERS["Metal1.text"], "VSS": prims.LAYERS["Metal1.text"]}
    assert [layout.cell(inst.cell_index).name for inst in ringed.each_inst()] == ["hard11t"]


def test_written_into_out(capsys, tmp_path):
    source = layout_file(tmp_path / "one.gds", ["one"])
    out = tmp_path / "rings" / "n"
    assert cli.main(["prim", "tapring", "--around", str(source), "--kind", "n", "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"{out / 'one_tapring.gds'}\n"
    assert [path.name for path in out.iterdir()] == ["one_tapring.gds"]
    layout = db.Layout()
    layout.read(str(out / "one_tapring.gds"))
    assert set(texts(layout.top_cell())) == {"VDD"}
