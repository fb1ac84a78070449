from pathlib import Path

import pytest

from virsel import cli

ROOT = Path(__file__).resolve().parents[1]


def refused(capsys, argv, message):
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("virsel: error: ")
    assert message in captured.err
    return captured.err


@pytest.mark.parametrize("argv, message", [
    (["tgate", "--n", "nokit", "--w", "0.6"], "unknown device 'nokit'"),
    (["tgate", "--n", "sg13_lv_pmos", "--w", "0.6"], "sg13_lv_pmos is not an nmos"),
    (["tgate", "--w", "0.6", "--wp", "0.1"], "below the sg13_lv_pmos minimum of 0.15 um"),
    (["device", "--model", "sg13_lv_nmos", "--w", "0.14"], "below the sg13_lv_nmos minimum of 0.15 um"),
    (["device", "--model", "sg13_lv_nmos", "--w", "0.295"], "under 0.3 um and not a multiple of 10 nm"),
    (["device", "--model", "sg13_lv_nmos", "--w", "abc"], "cannot read 'abc' as a number"),
    (["device", "--model", "sg13_hv_nmos", "--w", "0.6"], "length 0.13 um is below the sg13_hv_nmos minimum"),
    (["device", "--w", "0.6", "--ng", "two"], "'two' is not a whole number"),
    (["split_inverter", "--wn", "0.6", "--wp", "0.9", "--p", "nokit"], "unknown device 'nokit'"),
    (["split_inverter", "--wn", "0.6", "--wp", "0.295"], "not a multiple of 10 nm"),
    (["stack", "--ws", "0.9,abc"], "device 2 w: cannot read 'abc'"),
    (["stack", "--ws", "0.9,0.9", "--l", "0.125"], "length 0.125 um is below"),
])
def test_prim_refuses(capsys, tmp_path, argv, message):
    out = tmp_path / "prims"
    refused(capsys, ["prim", *argv, "--out", str(out)], message)
    assert not out.exists()


def test_signoff_unknown_cell(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    known = sorted(path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    listed = ", ".join(known) if known else "none"
    refused(capsys, ["signoff", "nosuch"], f"no configuration signoff/nosuch.toml; configurations: {listed}")


def test_prim_writes_gds_and_netlist(capsys, tmp_path):
    out = tmp_path / "prims"
    assert cli.main(["prim", "tgate", "--w", "0.6", "--out", str(out)]) == 0
    written = capsys.readouterr().out.split()
    assert [Path(path).suffix for path in written] == [".gds", ".spice"]
    assert all(Path(path).parent == out and Path(path).stat().st_size > 0 for path in written)


@pytest.mark.parametrize("ws", ["0.9,0.6", "0.6,0.9"])
def test_prim_stack_refuses_unequal_widths(capsys, tmp_path, ws):
    out = tmp_path / "prims"
    refused(capsys, ["prim", "stack", "--ws", ws, "--out", str(out)], "fingers of equal width")
    assert not out.exists()
