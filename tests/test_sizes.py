from pathlib import Path

import pytest

from virsel import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizes"


def test_default_loads():
    devices = sizes.load(ROOT / "sizes" / "default.json")
    assert list(devices) == list(sizes.HARD11T)
    assert devices["M8"] == {"type": "sg13_hv_nmos", "w": 1.0, "l": 0.45, "fingers": 1}
    assert devices["M5"] == {"type": "sg13_hv_pmos", "w": 0.6, "l": 0.4, "fingers": 1}


@pytest.mark.parametrize("case, message", [
    ("absent", "no such sizes file"),
    ("garbled", "not valid JSON"),
    ("missing_m11", "missing device(s) M11"),
    ("no_unit", "M4 w: '0.9' has no unit"),
    ("nokit", "M3: unknown device 'nokit'"),
    ("polarity", "M1: sg13_lv_pmos has the wrong polarity"),
    ("thin_m5", "M5: this position needs a thick-oxide device, not sg13_lv_pmos"),
])
def test_load_refuses(case, message):
    path = CASES / f"{case}.json"
    assert path.exists() == (case != "absent")
    with pytest.raises(sizes.SizeError) as error:
        sizes.load(path)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)
