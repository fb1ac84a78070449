import errno
import os
import subprocess
import sys
from pathlib import Path

import pytest

from virsel import cli, strikerun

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


# planned commands

@pytest.mark.parametrize("argv", [
    ["size"],
    ["size", "hard11t", "--trials", "60", "--seed", "7", "--out", "sizes/lowleak.json"],
    ["array"],
    ["array", "--rows", "8", "--cols", "8", "--with", "refresh_gen"],
    ["size", "--help"],
])
def test_planned_command(capsys, monkeypatch, tmp_path, argv):
    monkeypatch.chdir(tmp_path)
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"virsel: {argv[0]} is planned and not built yet\n"
    assert list(tmp_path.iterdir()) == []


def test_planned_command_exit_status(tmp_path):
    argv = ["array", "--rows", "8", "--cols", "8"]
    result = subprocess.run([sys.executable, "-m", "virsel.cli", *argv], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == "virsel: array is planned and not built yet\n"
    assert list(tmp_path.iterdir()) == []


def test_help_lists_planned_commands(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["--help"])
    assert exit.value.code == 0
    listing = capsys.readouterr().out
    for name in ("prim", "signoff", "strike", "size", "array"):
        assert f"    {name} " in listing
    assert listing.count("planned, not built yet") == 2


# strike

@pytest.mark.parametrize("argv, message", [
    (["--node", "a1", "--polarity", "-"], "-a1 is not a legal case"),
    (["--node", "a2", "--polarity", "+"], "+a2 is not a legal case"),
    (["--node", "q"], "no strike node 'q'"),
    (["--node", "a2", "--polarity", "up"], "polarity 'up' is +, - or both"),
    (["--node", "a2", "--charge", "20x"], "charge '20x' is not a number"),
    (["--node", "a2", "--charge", "0f"], "must lie above 0"),
    (["--node", "a2", "--charge", "-3f"], "charge '-3f' is negative"),
    (["--node", "a2", "--charge", "-.3f"], "charge '-.3f' is negative"),
    (["--node", "a2", "--extracted", "nothing.spice"], "no extracted netlist nothing.spice"),
    (["--node", "a2", "--extracted"], "no extracted netlist build/signoff/hard11t/netlists/hard11t.spice"),
    (["--node", "a2", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["--node", "a2", "--corner", "tt,"], "unknown corner ''"),
    (["--node", "a2", "--sets", "main,nearby"], "unknown case set nearby"),
    (["--node", "a2", "--ends", "middle"], "no window end 'middle'"),
    (["--node", "a2", "--workers", "0"], "--workers must be at least 1"),
], ids=["a1 negative", "a2 positive", "unknown node", "garbled polarity", "garbled charge", "no charge",
        "unknown corner", "empty corner", "unknown set", "unknown end", "no workers", "negative charge",
        "negative charge without a digit", "no such netlist", "no sign-off run"])
def test_strike_refuses_bad_input_and_writes_nothing(capsys, monkeypatch, tmp_path, argv, message):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["strike", "hard11t", *argv, "--out", str(tmp_path / "runs")]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""
    assert list(tmp_path.iterdir()) == []


def test_strike_refuses_an_unknown_cell(capsys, tmp_path):
    assert cli.main(["strike", "sram6t", "--node", "d", "--out", str(tmp_path / "runs")]) == 2
    assert "no cell 'sram6t' to strike; the cells are hard11t" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_strike_runs_a_node_and_prints_its_table(capsys, tmp_path):
    # the write_row set of a2 at the low end: a negative strike in both states at three onsets, on a
    # netlist given as extracted (the schematic, which holds the cell with its ports)
    netlist = ROOT / "signoff" / "hard11t.spice"
    argv = ["strike", "hard11t", "--node", "a2", "--charge", "20f", "--corner", "tt", "--sets", "write_row",
            "--ends", "low", "--workers", "2", "--out", str(tmp_path / "runs"), "--extracted", str(netlist)]
    assert cli.main(argv) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert lines[0] == f"netlist: {netlist} (extracted)"
    assert lines[1].split() == ["corner", "set", "case", "end", "flip", "restore", "%", "margin", "mV"]
    rows = [line.split() for line in lines[2:-1]]
    assert len(rows) == 6 and all(row[0] == "tt" and row[1] == "write_row" and row[2].startswith("a2n_") for row in rows)
    assert lines[-1].startswith("6 cases, 0 flipped")
    assert captured.err == "virsel: strike: tt write_row done (1 of 1)\n"
    assert (tmp_path / "runs" / "hard11t.spice").read_text() == netlist.read_text()


def test_strike_names_the_schematic_it_ran(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(strikerun, "campaign", lambda *args, **kwargs: [])
    assert cli.main(["strike", "hard11t", "--node", "d", "--out", str(tmp_path / "runs")]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "netlist: schematic of sizes/default.json"


# --out

def test_prim_out_under_a_file(capsys, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker / "prims"
    err = refused(capsys, ["prim", "tgate", "--w", "0.6", "--out", str(out)], f"{blocker} is a file, not a folder")
    assert str(out) in err
    assert blocker.read_text() == "not a folder\n"
    assert sorted(tmp_path.iterdir()) == [blocker]


def test_prim_out_is_a_file(capsys, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    refused(capsys, ["prim", "device", "--w", "0.6", "--out", str(blocker)], f"{blocker} is a file, not a folder")
    assert blocker.read_text() == "not a folder\n"


def test_prim_out_denied(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(cli.os, "access", lambda path, mode: False)
    out = tmp_path / "prims"
    refused(capsys, ["prim", "tgate", "--w", "0.6", "--out", str(out)], f"--out {out}: no permission to write in {tmp_path}")
    assert list(tmp_path.iterdir()) == []


def test_prim_write_fails_leaves_nothing(capsys, monkeypatch, tmp_path):
    out = tmp_path / "new" / "prims"
    write_text = Path.write_text

    # the netlist goes after the GDS, so this fails halfway through the primitive
    def full_disk(path, *args, **kwargs):
        if path.suffix == ".spice":
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))
        return write_text(path, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", full_disk)
    refused(capsys, ["prim", "tgate", "--w", "0.6", "--out", str(out)], f"--out {out}: can't write the primitive there")
    assert list(tmp_path.iterdir()) == []


def test_prim_write_fails_keeps_existing_folder(capsys, monkeypatch, tmp_path):
    out = tmp_path / "prims"
    out.mkdir()
    (out / "older.spice").write_text("* kept\n")

    def full_disk(path, *args, **kwargs):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    monkeypatch.setattr(Path, "write_text", full_disk)
    refused(capsys, ["prim", "tgate", "--w", "0.6", "--out", str(out)], "No space left on device")
    assert [path.name for path in out.iterdir()] == ["older.spice"]


def test_prim_out_new_nested_folder(capsys, tmp_path):
    out = tmp_path / "a" / "b" / "prims"
    assert cli.main(["prim", "split_inverter", "--wn", "0.6", "--wp", "0.9", "--out", str(out)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    written = [Path(path) for path in captured.out.split()]
    assert sorted(out.iterdir()) == sorted(written)
    assert [path.suffix for path in written] == [".gds", ".spice"]
    assert all(path.stat().st_size > 0 for path in written)
