"""The planted faults' patches apply to the tree as it is, so that a change to the code they touch
can't leave a fault that signoff can't plant (as happened to wct_stuck_on at dfcacff)."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hard11t.toml"


def patches():
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return sorted({fault["patch"] for fault in faults if "patch" in fault})


def applies(patch, root):
    """True when patch -p1 would apply every hunk without fuzz; the dry run changes nothing."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=root,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    return result.returncode == 0 and "FAILED" not in output and "fuzz" not in output, output


def test_the_configuration_plants_patches():
    assert len(patches()) == 4


@pytest.mark.parametrize("name", patches())
def test_fault_patch_applies_cleanly(name):
    patch = ROOT / name
    assert patch.read_text().startswith("Deliberate test bug")
    ok, output = applies(patch, ROOT)
    assert ok, output


def test_a_patch_that_no_longer_fits_is_caught(tmp_path):
    # the wct_stuck_on patch with one context line changed, as after an edit of the code around it
    text = (ROOT / "tests" / "faults" / "wct_stuck_on.patch").read_text()
    context = [line for line in text.splitlines() if line.startswith(" ") and "preb" in line][0]
    broken = tmp_path / "broken.patch"
    broken.write_text(text.replace(context, context.replace("0.05", "0.06")).replace(
        [line for line in text.splitlines() if line.startswith(" ") and "driver].move(cycle.start" in line][0],
        " " * 16 + "wave[driver].move(cycle.start + 0.25, on)"))
    ok, _ = applies(broken, ROOT)
    assert not ok


def test_a_missing_patch_is_caught(tmp_path):
    ok, output = applies(tmp_path / "none.patch", ROOT)
    assert not ok
