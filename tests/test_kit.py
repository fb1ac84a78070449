import pytest

from virsel import kit


@pytest.mark.parametrize("text, um", [
    ("0.6", 0.6),
    ("0.6u", 0.6),
    ("600n", 0.6),
    ("0.13U", 0.13),
    (0.45, 0.45),
])
def test_parse_um(text, um):
    assert kit.parse_um(text) == pytest.approx(um)


def test_parse_um_needs_unit():
    assert kit.parse_um("0.6u", need_unit=True) == pytest.approx(0.6)
    with pytest.raises(kit.KitError, match="has no unit"):
        kit.parse_um("0.6", need_unit=True)


@pytest.mark.parametrize("text", ["abc", "0.6.1", "", "0.6 u m"])
def test_parse_um_unreadable(text):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.parse_um(text, "w")


def test_parse_um_not_a_length():
    with pytest.raises(kit.KitError, match="is not a length"):
        kit.parse_um("0.6p")


def test_unknown_device():
    with pytest.raises(kit.KitError, match="unknown device 'nokit'"):
        kit.check_size("nokit", 0.6, 0.13)


# least width, both sides
@pytest.mark.parametrize("model, good, bad", [
    ("sg13_lv_nmos", 0.15, 0.145),
    ("sg13_lv_pmos", 0.15, 0.145),
    ("sg13_hv_nmos", 0.30, 0.295),
    ("sg13_hv_pmos", 0.30, 0.295),
])
def test_width_minimum(model, good, bad):
    length = kit.DEVICES[model]["lmin"]
    assert kit.check_size(model, good, length) == (good, length)
    with pytest.raises(kit.KitError, match="below the .* minimum"):
        kit.check_size(model, bad, length)


# least length, both sides
@pytest.mark.parametrize("model, good, bad", [
    ("sg13_lv_nmos", 0.13, 0.125),
    ("sg13_lv_pmos", 0.13, 0.125),
    ("sg13_hv_nmos", 0.45, 0.44),
    ("sg13_hv_pmos", 0.40, 0.395),
])
def test_length_minimum(model, good, bad):
    assert kit.check_size(model, 0.6, good) == (0.6, good)
    with pytest.raises(kit.KitError, match=f"length {bad:g} um is below"):
        kit.check_size(model, 0.6, bad)


# PCell grid under 0.3 um
def test_width_grid_under_300nm():
    assert kit.check_size("sg13_lv_nmos", 0.29, 0.13)
    with pytest.raises(kit.KitError, match="not a multiple of 10 nm"):
        kit.check_size("sg13_lv_nmos", 0.295, 0.13)


def test_width_grid_from_300nm():
    assert kit.check_size("sg13_lv_nmos", 0.305, 0.13)
    with pytest.raises(kit.KitError, match="off the kit's 5 nm grid"):
        kit.check_size("sg13_lv_nmos", 0.3025, 0.13)


def test_length_grid():
    assert kit.check_size("sg13_lv_nmos", 0.6, 0.135)
    with pytest.raises(kit.KitError, match="off the kit's 5 nm grid"):
        kit.check_size("sg13_lv_nmos", 0.6, 0.1325)


# fingers
def test_fingers():
    assert kit.check_size("sg13_lv_nmos", 0.3, 0.13, fingers=2)
    with pytest.raises(kit.KitError, match="finger width 0.145 um is below"):
        kit.check_size("sg13_lv_nmos", 0.29, 0.13, fingers=2)
    with pytest.raises(kit.KitError, match="not a multiple of 10 nm"):
        kit.check_size("sg13_lv_nmos", 0.59, 0.13, fingers=2)


@pytest.mark.parametrize("fingers", [0, -1, 1.0, True])
def test_fingers_whole_number(fingers):
    with pytest.raises(kit.KitError, match="fingers must be a whole number"):
        kit.check_size("sg13_lv_nmos", 0.6, 0.13, fingers=fingers)
