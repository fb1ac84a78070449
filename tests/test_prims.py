import os
import subprocess
import sys
from pathlib import Path

import pytest

from virsel import kit, prims

ROOT = Path(__file__).resolve().parents[1]


def test_device_ports_and_rows(tmp_path):
    prim = prims.device("sg13_lv_nmos", "0.6", l="0.13")
    assert set(prim.ports) == {"S", "G", "D", "B"}
    assert prim.rows == [("M1", "D", "G", "S", "B", "sg13_lv_nmos", 0.6, 0.13, 1)]
    gds, spice = prim.write(tmp_path)
    assert gds.stat().st_size > 0
    text = spice.read_text()
    assert ".subckt sg13_lv_nmos_w0p6_l0p13 D G S B" in text
    assert "XM1 D G S B sg13_lv_nmos w=0.6u l=0.13u ng=1" in text


def test_tgate_ports_and_rows():
    prim = prims.tgate(w="0.6", l="0.13")
    assert set(prim.ports) == {"A", "B", "GN", "GP", "VDD", "VSS"}
    assert prim.pins == ["A", "B", "GN", "GP", "VDD", "VSS"]
    assert prim.rows == [
        ("MN", "A", "GN", "B", "VSS", "sg13_lv_nmos", 0.6, 0.13, 1),
        ("MP", "A", "GP", "B", "VDD", "sg13_lv_pmos", 0.6, 0.13, 1),
    ]


def test_tgate_own_pmos_width():
    prim = prims.tgate(w="0.6", wp="0.9")
    assert [row[6] for row in prim.rows] == [0.6, 0.9]


def test_split_inverter_ports_and_rows():
    prim = prims.split_inverter("0.6", "0.9")
    assert set(prim.ports) == {"OUT", "GN", "GP", "VDD", "VSS"}
    assert prim.rows[0][:5] == ("MN", "OUT", "GN", "VSS", "VSS")
    assert prim.rows[1][:5] == ("MP", "OUT", "GP", "VDD", "VDD")


def test_stack_ports_and_rows():
    prim = prims.stack("sg13_lv_nmos", ["0.9", "0.9"], l="0.13")
    assert set(prim.ports) == {"N0", "N1", "N2", "G1", "G2", "VSS"}
    assert prim.rows == [
        ("M1", "N0", "G1", "N1", "VSS", "sg13_lv_nmos", 0.9, 0.13, 1),
        ("M2", "N1", "G2", "N2", "VSS", "sg13_lv_nmos", 0.9, 0.13, 1),
    ]


def test_thick_stack_tapped_to_vdd():
    prim = prims.stack("sg13_hv_pmos", "0.3,0.3", l="0.4")
    assert "VDD" in prim.ports
    assert all(row[5] == "sg13_hv_pmos" and row[7] == 0.4 for row in prim.rows)


def test_pcell_geometry():
    canvas = prims.Canvas("probe")
    placed = canvas.device("sg13_lv_nmos", 1.8, 0.13, 2, 0.0, 0.0)
    assert placed.activ == (0.0, pytest.approx(1.32))
    assert placed.sd == [0.15, 0.66, 1.17]
    assert placed.gates == [(0.34, 0.47), (0.85, 0.98)]
    assert (placed.y1, placed.y2) == (0.0, 0.9)


@pytest.mark.parametrize("ws", [["0.9", "0.6"], ["0.6", "0.9"]])
def test_stack_refuses_unequal_widths(ws):
    with pytest.raises(kit.KitError, match="fingers of equal width"):
        prims.stack("sg13_lv_nmos", ws)


@pytest.mark.parametrize("call, message", [
    (lambda: prims.device("nokit", "0.6"), "unknown device 'nokit'"),
    (lambda: prims.device("sg13_lv_nmos", "0.145"), "below the sg13_lv_nmos minimum"),
    (lambda: prims.device("sg13_lv_nmos", "0.295"), "not a multiple of 10 nm"),
    (lambda: prims.device("sg13_lv_nmos", "0.6x"), "cannot read '0.6x'"),
    (lambda: prims.device("sg13_lv_nmos", "0.6", ng=2), "one finger"),
    (lambda: prims.tgate("0.6", n="sg13_lv_pmos"), "must be an nmos"),
    (lambda: prims.split_inverter("0.6", "0.9", p="sg13_lv_nmos"), "must be a pmos"),
    (lambda: prims.stack("sg13_lv_nmos", ["0.9"]), "at least two widths"),
])
def test_refusals(call, message):
    with pytest.raises(kit.KitError, match=message):
        call()


def test_refusal_writes_nothing(tmp_path):
    out = tmp_path / "prims"
    with pytest.raises(kit.KitError):
        prims.device("sg13_lv_nmos", "0.295").write(out)
    assert not out.exists()


LOAD_AND_LIST = """
import os, sys, tempfile
from virsel import prims
prims.library()
print("tempdir", tempfile.gettempdir())
print("left", sorted(os.listdir(sys.argv[1])))
"""


def test_library_leaves_the_shared_temporary_folder_alone(tmp_path):
    # a file of the name that the kit's loader writes, as another build's load would leave it
    shared = tmp_path / "shared"
    shared.mkdir()
    (shared / "via_stack_code_pre.py").write_text("# another build's module\n")
    environment = dict(os.environ, TMPDIR=str(shared))
    result = subprocess.run([sys.executable, "-c", LOAD_AND_LIST, str(shared)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    assert f"tempdir {shared}" in result.stdout
    assert "left ['via_stack_code_pre.py']" in result.stdout
    assert (shared / "via_stack_code_pre.py").read_text() == "# another build's module\n"
