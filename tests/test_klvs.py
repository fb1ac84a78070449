import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from virsel import klvs, prims
from virsel.cells import hard11t

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "sizes" / "default.json"
SCHEMATIC = ROOT / "signoff" / "hard11t.spice"
FAULT = ROOT / "tests" / "faults" / "d_db_short.patch"
GARBLED = ROOT / "tests" / "cases" / "klvs" / "garbled.spice"


def metal1_shapes(gds):
    layout = prims.db.Layout()
    layout.read(str(gds))
    return layout.cell("hard11t").shapes(layout.find_layer(*prims.LAYERS["Metal1"])).size()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    # The kit's PCell library load races when several processes import it at once,
    # so the two layouts are drawn here one after the other, once per session.
    drawn = tmp_path_factory.mktemp("klvs")
    default = drawn / "default" / "hard11t.gds"
    hard11t.build(DEFAULT, default)

    # d_db_short on a copy of the recipe, drawn by the copy
    copy = drawn / "copy"
    shutil.copytree(ROOT / "virsel", copy / "virsel", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "sizes", copy / "sizes")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    short = drawn / "d_db_short" / "hard11t.gds"
    short.parent.mkdir()
    built = subprocess.run([sys.executable, "-m", "virsel.cells.hard11t", "--sizes", "sizes/default.json",
                            "--out", str(short)], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert metal1_shapes(short) == metal1_shapes(default) + 1, "the copy's recipe did not draw the bridge"
    return {"default": default, "d_db_short": short}


def checked(capsys, layout, netlist, run_dir):
    status = klvs.main(["--cell", "hard11t", "--layout", str(layout), "--netlist", str(netlist),
                        "--run-dir", str(run_dir)])
    return status, capsys.readouterr()


def refused(capsys, layout, netlist, run_dir, message):
    status, captured = checked(capsys, layout, netlist, run_dir)
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith("klvs: error: hard11t: ") and captured.err.count("\n") == 1
    assert message in captured.err


def test_default_layout_matches(capsys, layouts, tmp_path):
    status, captured = checked(capsys, layouts["default"], SCHEMATIC, tmp_path / "run")
    assert status == 0, captured.err
    assert "netlists match" in captured.out


def test_d_db_short_differs(capsys, layouts, tmp_path):
    refused(capsys, layouts["d_db_short"], SCHEMATIC, tmp_path / "run", "the kit finds the netlists differ")


def test_missing_layout(capsys, tmp_path):
    refused(capsys, tmp_path / "hard11t.gds", SCHEMATIC, tmp_path / "run", "no layout at")
    assert not (tmp_path / "run").exists()


def test_missing_netlist(capsys, layouts, tmp_path):
    refused(capsys, layouts["default"], tmp_path / "hard11t.spice", tmp_path / "run", "no netlist at")
    assert not (tmp_path / "run").exists()


def test_garbled_netlist(capsys, layouts, tmp_path):
    refused(capsys, layouts["default"], GARBLED, tmp_path / "run", "garbled.spice line 5")
    assert not (tmp_path / "run").exists()
